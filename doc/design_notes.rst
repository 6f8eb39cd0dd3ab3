Design notes
============

Each entry records a failure met while designing the channel or its testbenches, with its cause and the fix
that was taken.

Sequencer in d_cosim
--------------------

**Outputs stuck low.** The first co-simulated frame never moved a phase. The cause was the bit order of the
d_cosim vectors: the first node of an instance's input or output list is the leftmost bit of the Verilog vector,
so a ``[10:0]`` port put CLK on the DEC input. The wrapper now declares its vectors with ascending ranges, so that
each index is the node's place in the list.

**No second transient.** A deck that ran ``tran`` twice, for a bisection, stopped with "This VVP simulation has
already run and can not be reused". The Icarus simulation inside d_cosim lives for one analysis. The testbenches
therefore run one transient and use ``stop when``, ``alter`` and ``resume`` between frames: the tester procedure
sets the DELAY pins this way, and the threshold testbench changes the next frame's charge.

**Comparisons in the control language.** ``let expected = charge > threshold`` redirected the output of ``let`` to
a file named after the threshold instead of comparing. Comparisons inside ``let`` use ``gt`` and ``lt``. The
measurement snippets are tested on signals with known answers, which is how this was found.

**Reset never asserted in the sequencer test.** With RST_N low from time zero, Icarus saw no falling edge and the
flip-flops stayed unknown. The test now starts with RST_N high and pulls it low after 1 ns, as a power-on reset
does.
