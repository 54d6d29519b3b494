.subckt delay_chain START WRITE TRIM0 TRIM1 TRIM2 WLOFF SAEP VDDP VSS

* TRIM AND WRITE COMPLEMENTS
* writeb is held by the 2 um driver: START's edge couples into it through the input mux, and with
* the small inverter code 0's WLOFF came late enough to give a 34 mV split at tt.
xwrite WRITE writeb VDDP VSS chain_driver
xtrim0 TRIM0 trim0b VDDP VSS chain_inv
xtrim1 TRIM1 trim1b VDDP VSS chain_inv
xtrim2 TRIM2 trim2b VDDP VSS chain_inv

* INPUT
* A mux, so bit 0 sees the same edges as the later bits. A read takes START through its bypass;
* a write selects VSS, so the chain stays idle, as nothing of a write waits for it.
xinput VSS START WRITE writeb start_buffered VDDP VSS chain_mux

* BIT 0
xunit0 start_buffered delayed0 VDDP VSS chain_unit
xmux0 delayed0 start_buffered TRIM0 trim0b stage0 VDDP VSS chain_mux

* BIT 1
xunit1a stage0 unit1a VDDP VSS chain_unit
xunit1b unit1a delayed1 VDDP VSS chain_unit
xmux1 delayed1 stage0 TRIM1 trim1b stage1 VDDP VSS chain_mux

* BIT 2
xunit2a stage1 unit2a VDDP VSS chain_unit
xunit2b unit2a unit2b VDDP VSS chain_unit
xunit2c unit2b unit2c VDDP VSS chain_unit
xunit2d unit2c delayed2 VDDP VSS chain_unit
xmux2 delayed2 stage1 TRIM2 trim2b WLOFF VDDP VSS chain_mux

* SAE DELAY
* Longer than WLOFF to the far word line below 0.3 V through the WLEN gate and the decoder,
* so the split is frozen when the latch fires
xsae1 WLOFF sae1 VDDP VSS chain_sae_stage
xsae2 sae1 sae2 VDDP VSS chain_sae_stage
xsae3 sae2 sae3 VDDP VSS chain_sae_stage
xsae4 sae3 sae4 VDDP VSS chain_sae_stage
xsae5 sae4 sae5 VDDP VSS chain_sae_stage
xsae6 sae5 sae6 VDDP VSS chain_sae_stage
xsae7 sae6 sae7 VDDP VSS chain_sae_stage
xsae8 sae7 sae8 VDDP VSS chain_sae_stage
xsae9 sae8 sae9 VDDP VSS chain_sae_stage
xsaep sae9 SAEP VDDP VSS chain_driver

.ends delay_chain
