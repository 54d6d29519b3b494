ardpairsram column_read: normal and high-speed reads at the far one of sixteen drawn columns
* The drawn column is judged alone, so the word lines come from the decoder's own schematics and
* the other fifteen columns are copies of the drawn one, which load each word line as in the array.

.include build/xschem/dec_address.spice
.include build/xschem/dec_block_driver.spice
.include build/xschem/dec_inv.spice
.include build/xschem/dec_mux_replica.spice
.include build/xschem/dec_nand3.spice
.include build/xschem/dec_pair_gate.spice
.include build/xschem/dec_select.spice
.include build/xschem/dec_wl_driver.spice
.include build/xschem/dec_wlen_input.spice
.include spice/decoder.spice
.include spice/array.spice
.include bench/bitline_reads.spice

.end
