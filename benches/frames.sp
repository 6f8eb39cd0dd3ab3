Knitag frames: eight decisions at a 0.3 pe threshold

.include benches/frames.spice
.end
