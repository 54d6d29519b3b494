ardpairsram bitline: normal and high-speed reads at the far column

.include spice/array.spice
.include bench/bitline_reads.spice

.end
