* ardpairsram output latches and Q drivers

.subckt io
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15
+ SOB0 SOB1 SOB2 SOB3 SOB4 SOB5 SOB6 SOB7 SOB8 SOB9 SOB10 SOB11 SOB12 SOB13 SOB14 SOB15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDP VSS
xb0 SO0 SOB0 Q0 VDDP VSS io_bit
xb1 SO1 SOB1 Q1 VDDP VSS io_bit
xb2 SO2 SOB2 Q2 VDDP VSS io_bit
xb3 SO3 SOB3 Q3 VDDP VSS io_bit
xb4 SO4 SOB4 Q4 VDDP VSS io_bit
xb5 SO5 SOB5 Q5 VDDP VSS io_bit
xb6 SO6 SOB6 Q6 VDDP VSS io_bit
xb7 SO7 SOB7 Q7 VDDP VSS io_bit
xb8 SO8 SOB8 Q8 VDDP VSS io_bit
xb9 SO9 SOB9 Q9 VDDP VSS io_bit
xb10 SO10 SOB10 Q10 VDDP VSS io_bit
xb11 SO11 SOB11 Q11 VDDP VSS io_bit
xb12 SO12 SOB12 Q12 VDDP VSS io_bit
xb13 SO13 SOB13 Q13 VDDP VSS io_bit
xb14 SO14 SOB14 Q14 VDDP VSS io_bit
xb15 SO15 SOB15 Q15 VDDP VSS io_bit
.ends io
