Knitag frames in QTH mode: eight decisions at code 15 (0.3 pe)

.include benches/frames.spice

* charge threshold at code 15, the same 0.3 pe
.param qmode=1 qcode=15
.end
