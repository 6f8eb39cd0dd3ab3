Knitag supply power over two normal frames in QTH mode

.include benches/power.spice

* charge threshold at code 15, the same 0.3 pe
.param qmode=1 qcode=15
.end
