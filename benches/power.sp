Knitag supply power over two normal frames

.include benches/power.spice
.end
