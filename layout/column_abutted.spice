* two columns side by side, sharing the row lines and supplies as in the array
.subckt column_abutted WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CTRL0 CTRL1 PREB SAE MRS WEN D0 SO0 SOB0 D1 SO1 SOB1 VDD VDDP VSS
xleft WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CTRL0 CTRL1 PREB SAE MRS WEN D0 SO0 SOB0 VDD VDDP VSS column
xright WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CTRL0 CTRL1 PREB SAE MRS WEN D1 SO1 SOB1 VDD VDDP VSS column
.ends column_abutted
