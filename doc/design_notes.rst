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

**Control vector hidden by a node.** After a transient, ``let half = dvdd / 2`` in the threshold testbench read
the node voltage v(dvdd) of the transient plot instead of the parameter, and the following measures failed with
too many arguments. The parameters that the control scripts read are now named apart from every node
(``logic_supply``, ``analog_supply``).

**Noise terms that do not add up.** The per-device noise terms that ngspice prints for the kit's devices summed to
80 mV at the shaper output against a total of 0.9 mV at tt, so they cannot give each source's share. The noise
testbench prints only the total, which agreed with the shaper's and the CSA's own estimates, and the shares stand
in the pending list.

**Reset never asserted in the sequencer test.** With RST_N low from time zero, Icarus saw no falling edge and the
flip-flops stayed unknown. The test now starts with RST_N high and pulls it low after 1 ns, as a power-on reset
does.

**Operating point lost before reset.** The first whole-channel run fell back to a transient operating point and
left VCM at 0.13 V. d_cosim holds every output low in the operating point, so both holds were open and their top
plates floated. The wrapper now hands the two track phases out inverted and the deck restores them with XSPICE
inverters, so both holds track in the operating point as they do after reset.

**Operating point lost in one mismatch sample.** One of 16 threshold samples at tt read an error of 0.2 pe with
the shaper baseline at 0.35 V. With the probe buffer off, PROBE had only its 10 pF and no DC path, and the
operating point fell back to a transient one. The testbenches now give PROBE the tester's 1 MOhm input beside
its 10 pF.

Testbench run time
------------------

**Co-simulated clock.** The first frames run had not finished after 10 minutes. The 40 MHz clock gave about
1,000 time points a microsecond: the 1 pF pin capacitance behind 50 Ohm forced 50 ps steps at every edge, and
each clock event of d_cosim restarts the step. The clock pin keeps its 50 Ohm but no pin capacitor, the
transients take a 20 ns maximum step, and XSPICE's truncation tolerance is set back to 7. The frames testbench
then takes 5.5 minutes a corner.

**Threshold bisection.** With the sequencer in the loop a bisection of eight frames would take over 10 minutes a
sample, and the Icarus simulation cannot be restarted. The threshold, linearity and droop testbenches therefore
drive the level shifters from phase sources that follow the frame table cycle for cycle, through the same kit
buffers as the sequencer. The frames, probe and power testbenches keep the sequencer. The threshold testbench
then took 2.9 minutes a sample with eight transients from the operating point, and 1.5 minutes with one
transient in which only the measured frames hold and decide, which is still above the 1 minute planned.

**Anode pulses lost to a missed breakpoint.** At ss_cold the overload testbench read the 0.45 pe frame after 50 pe
16 mV low, and every later frame low as well. Its anode was one PWL source for all frames, and from the 50 pe frame
on no time step fell on a corner of any pulse: the input dipped 3.7 mV instead of 5.2 mV for 0.45 pe, and the
shaped pulse came out 16% low. A PWL source sets its next breakpoint only when a step lands exactly on the last
one, so one missed corner drops every later pulse to coarse steps. Each frame now has a pulse source of its own,
and the frame judgement fails the run when a charged frame has no time step within 1 ps of each corner of its
pulse. The frames testbench uses the same sources. The power-up testbench still lost the corners of its later
pulses with 1 us steps, and runs with 100 ns steps for that reason.

**Level shifter flip in the DVDD ramp.** With AVDD up first, the first power-up runs stopped at DVDD = 0.63 V with
"timestep too small". The latch of the th_sel level shifter sat at XN = 1.59 V while both of its pull-downs were
off, and was flipping as the inverter inside the cell turned on. A 10 ns maximum step ran through, but over the
whole reset it would take 110,000 steps, so a pacing source was meant to give breakpoints every 50 ns for the
first 30 us only (it gave none, as found later under "Pacing source without breakpoints").

**Power-up run time.** The clock is left out of the reset, which the sequencer holds in asynchronous reset, because
44,000 cycles of CLK would take about an hour of CPU at the frames testbench's 120 s for 36 us. CLK and TEST start
1 us before RST_N rises. With 100 ns steps through the quiet part, one supply order takes 88 s of CPU at tt, 157 s
at ss_cold and 87 s at ff_hot (``signoff sim signoff/knitag.toml power_up --corner tt`` and so on, schematic). The
overload testbench takes 168 s at tt, 267 s at ss_cold and 168 s at ff_hot.

Blocks
------

**CSA folded branches.** The first cut carried 6 of 10 uA in the folded branches with the PMOS mirror in triode,
because the mirror diodes and the tail and sinks had unequal drain voltages. The IBIAS diode and the PMOS
reference are now cascoded, and the tail and load mirror are cascoded through a resistor.

**CSA sink noise.** The folding sinks gave a third of the input noise power. Degeneration of about 0.24 V in
rppd halved it, with the cascode bias taken from an rppd copy so that the sinks stay saturated at every corner.

**CSA overload.** Without a clamp, 100 pe held the CSA output at 3.2 V until 4.4 us at tt. A PMOS diode across Cf
(1 um by 6 um, bulk on FB) passes about 5 nA at 0.55 V at ff_hot and recovers 100 pe in 1.4 to 1.8 us.

**CSA overload, the next frame.** The overload testbench first read every decision right, but the 0.45 pe frame
right after 100 pe held 114 mV above the held baseline plus threshold at ss_cold, against 22 mV for a settled frame
(0.51 pe high), 46 mV against 30 mV at tt (0.08 pe) and 43 mV against 39 mV at ff_hot (0.02 pe). A copy of the
ss_cold run with a 0.15 pe frame right after 100 pe, run by hand in ngspice, gave a false hit. The inner nodes at
ss_cold showed why. The diode passed only 1.5 to 4.2 uA at 1.5 to 2 V, so the CSA output sat at the rail, 1.82 V
above VCM, until 1.6 us and came down to 0.93 V only at 2.5 us. The pole-zero node stayed 300 to 500 mV up from 0.3
to 1.6 us, the complex poles overshot the end of that step by 24 mV at SK2, and the last stage showed it as 0.843 V
at SH 3.5 us after the pulse against a 1.067 V baseline. SH was still at 0.938 V and rising at the next baseline
hold, which lifted that frame.

The clamp is now 8 um by 2 um with its well on AVDD. The body effect raises its knee, so at every corner it passes
1 uA near 1.2 V, 11 to 20 uA at 1.5 V and at most 2 pA at 0.6 V (the well junction at 85 C). It stays off up to
about 11 pe, and its gate-to-well capacitance now loads the input instead of Cf. 100 pe now returns IN to VCM
within 1 us, limited by the output current of the OTA, and the pole-zero node within 3 us. The testbench ends with
a 0.15 pe frame right after 100 pe. The frames after an overload now read within 0.016 pe of a settled frame at
every corner (``signoff sim signoff/knitag.toml overload --corner tt`` and the same at ss_cold and ff_hot,
schematic).

.. list-table::
   :header-rows: 1

   * - Frame
     - tt
     - ss_cold
     - ff_hot
   * - 0.45 pe after 20 pe
     - +0.007 pe
     - +0.003 pe
     - +0.000 pe
   * - 0.45 pe after 50 pe
     - +0.010 pe
     - +0.001 pe
     - +0.000 pe
   * - 0.45 pe after 100 pe
     - +0.015 pe
     - -0.016 pe
     - +0.002 pe
   * - 0.15 pe right after 100 pe
     - +0.016 pe
     - -0.015 pe
     - +0.004 pe

Each figure is the held peak less the held baseline plus threshold, against the same for the 0.15 pe frame 8 us
after an overload, divided by the gain of the ``inl`` testbench.

**Clamp size and the operating point.** With the clamp at 4 um by 1 um, the noise testbench lost its operating
point at tt: gmin and source stepping failed, and the transient operating point left VCM at 0.13 V and the CSA bias
off. Widths of 2, 8 and 10 um converged at every corner, as did 8 um by 2 um, which has the same W/L as the 4 um by
1 um device that was tried in the overload runs.

**CSA decay after the clamp change.** The old clamp's gate capacitance sat across Cf and made the CSA decay 1.5006
us at tt, which the pole-zero network was matched to. Without it the decay was 1.4906 us, and the tail figure of
``inl`` rose from 0.075% to 0.134% at tt, from 0.121% to 0.204% at ss_cold and from 0.020% to 0.057% at ff_hot. Cf
is now 31.72 um square (1.51 pF), which gives 1.5001 us, and ``inl`` reads a tail of 0.077% at tt, 0.114% at
ss_cold and 0.026% at ff_hot, an INL of 0.024%, 0.033% and 0.039%, and 198.3, 180.9 and 219.0 mV/pe (schematic).

**CSA bias start-up.** The first power-up runs read a DELAY code of 13 and missed both 0.45 pe frames at tt in both
supply orders. The CSA's cascode bias is a loop. VCN gates MNB2 and MN7, MN7 sets PBC and so the PMOS reference,
and the PMOS reference feeds VCN through MP6. From 0 V the loop stayed off (VCN at 0.25 V, PB at 3.1 V, IBIAS
pulled to AVDD by the bias block's current), and the CSA output simply followed VBL through the pole-zero network.
The operating point of the other testbenches finds the live state, so only a transient from 0 V showed it. MSU
(NMOS, 1 um by 4 um) now pulls PBC towards VCN with its gate on IBIAS. In the dead state IBIAS is at AVDD and MSU
is on. In the live state IBIAS sits 0.29 to 0.36 V below VCN and MSU is off. The bias is up by the time AVDD
reaches 2.0 V at tt. With a 1 um by 1 um device the transient stopped with "timestep too small" at that point.

**Reset time.** The first estimate of the slow-corner time constant of the VCM low-pass, 83 us, left out the
temperature coefficient of rhigh (-2300 ppm/K, 11% more at -20 C). The ``vcm_filter`` testbench reads 102.3 us
there, so ten time constants came to 1.02 ms against the 1 ms that the datasheet asked for, and the reset time was
raised to 1.1 ms.

**Opamp mirror headroom.** The first mirror load needed 1.56 V at 32 uA when hot, which put the input pair into
triode at ff_hot and dropped the shaper baseline to 0.47 V. The mirror is now 8 um by 2 um.

**Sallen-Key loading.** The first stage's input resistor loads the pole-zero node, so textbook values did not
give the intended poles, and a first fit left 0.5% of tail at ss_cold. All stages were fitted together with the
real opamps, with the tail region weighted, and the last stage's gain resistor was raised to 30 kOhm to keep its
signal current out of VBL.

**Sallen-Key loop reading.** Tian's probe on a Sallen-Key opamp first read a loop gain of -1,700 at 1 kHz. With
its own loop open, the opamp saw the return through the last stage's gain resistor, VBL, the VBLREF filter and
Rp at full open-loop gain. The stability testbench gives those copies a VBL buffer of their own, and the loop
then reads 96 degrees at tt, as the stage's own testbench had found.

**Comparator latch hysteresis.** A NAND latch driven straight from the regenerative latch loaded its two sides
differently after each decision and moved the trip point by about 1 mV. Equal inverters now drive the SR latch
(a NOR latch then, a NAND latch since the latch was mirrored).

**Comparator offset.** A 60 um2 input pair gave 1.1 mV of offset sigma. The pair is now 120 um2 a device
(0.8 mV sigma), at the cost of alpha falling from 0.960 to 0.953.

**Held baseline pulled by a large peak.** The droop testbench read 168 mV on the held baseline of a 5 pe frame at
85 C. While the peak hold tracks the pulse, the comparator pair's shared tail and well follow it and pull the
floating AZ top plate through the AZ-side device's gate capacitance. Tying the pair's well to AVDD halved the
pull to 89 mV but moved the threshold by 0.019 pe, so it was taken back. The decisions stay right, because the
pull only follows a peak far above the threshold.

The inner nodes showed why a saturated pair alone would not do. With the same testbench at 0.35 pe and VTH = 0,
TAIL moved only 50 mV (1.573 V to 1.623 V) while the pair was still saturated, and AZ_TOP still rose 10.2 mV: the
120 um2 thick-oxide device adds about 0.5 pF of gate capacitance to the 2 pF plate, so one fifth of every move
of the common source reaches the held baseline. At 5 pe TAIL went to 2.416 V, PAP to 2.409 V (the AZ-side device
in triode) and AZ_TOP rose 168 mV. A load that keeps the pair saturated would still leave the common source
moving by the change of its gate-source voltage from half to full tail current, tens of mV, which is too much.

The fix places a constant-current PMOS follower (40 um by 2 um, 5 uA, bulk on its own source) on each hold and
drives an NMOS pair (80 um by 1 um, 20 uA tail, rppd loads to AVDD, 90 kOhm at first and 110 kOhm since the
latch was mirrored) from the follower outputs. The
follower's source moves only with its own gate, so the floating plate sees no node that depends on the
comparison. The droop testbench now reads 0.005 to 0.023 mV at tt for 0, 0.35 and 5 pe (schematic,
``signoff sim ... droop --corner tt``), the preamplifier gain is 16 to 19 over the corners, alpha rose from
0.952 to 0.958 because the followers' gate capacitance is bootstrapped, and the power at tt went from 1.73 mW to
1.76 mW.

**Latch decided against a 0.3 V input.** With the NMOS preamplifier, 3 of 16 threshold samples at tt read
-0.10 pe. In one of them the second bisection frame (0.2 pe, 19 mV below the threshold) decided a hit although
PAP sat 0.32 V below PAN at the strobe. The preamplifier outputs now sit about 0.9 V below AVDD, so the NMOS
latch inputs M19 and M20 had 2.4 V of gate drive, went into triode as X1 and X2 fell, and left the decision to
the mismatch of the cross-coupled pair (LN and LP hung near 1.4 V for 1 ns before they split). The latch is now
mirrored: PMOS inputs from a PMOS strobe switch, NMOS cross-coupled pair and resets, and a NAND latch behind
the two inverters. Its inputs see AVDD less the load drop, 1.1 V with 110 kOhm loads, whatever the supply, so
they stay saturated at every corner. The same sample then read -0.009 pe.

**Probe buffer margin.** The first compensation (4 pF, 1.5 kOhm) gave 49 degrees at ff_hot and 16.5 ns of delay.
3 pF with 4.5 kOhm gives 69 to 78 degrees and 12.3 ns.

**VBL movement.** The frames testbench read 1.11 mV of VBL movement at tt during a 5 pe frame, which the last stage
shows as 8.9 mV at SH. A 10 pF cap_cmim at the VBL buffer output was tried as the first attempt.
It made matters worse: the buffer's phase margin fell to 25 degrees at ff_hot and VBL rang, moving 3.9 mV at
tt. The second attempt put 5 kOhm of rppd in series with the 10 pF. It kept the margin above 66 degrees at
ss_cold and ff_hot, but the stability testbench then lost its operating point at tt, and it was taken back
before its frames run.

The third attempt started from the waveforms. With the linearity testbench copied to a scratch folder and VBL,
PZ, SK2 and the gain node saved, VBL in a 5 pe frame at tt showed three parts. It jumped 3.3 mV 20 ns after the
pulse, when the PZ node rose by 160 mV and Rp passed a 1.1 uA step, rang to -0.67 mV at 80 ns, and then rose
slowly to +0.43 mV at 0.58 us while the current in the gain resistor climbed to 3.3 uA. An AC current into VBL,
in a scratch copy of the stability testbench, gave the buffer's closed-loop output impedance as 49, 121 and
388 Ohm at 100 kHz, 300 kHz and 1 MHz. That is an inductance of about 62 uH, as expected of a Miller follower,
whose output impedance rises as omega Cc / (gm1 gm2) below its GBW, and it accounts for the step (L di/dt) and
for the slow rise. A 10 pF capacitor is far too small to shunt that inductance below 1 MHz and resonates with it
near 6 MHz, which is what attempt 1 saw.

The buffer now has an opamp of its own, ``vbl_opamp``, with the topology of ``opamp`` but a 200 um by 1 um
output device at 64 uA (gm2 of 1.09 mS at tt, 45 mV above threshold), a 0.94 pF Miller capacitor and RZ halved
for the gain margin. Its output impedance is 7, 13 and 39 Ohm at 100 kHz, 300 kHz and 1 MHz at tt. RF and RG
were doubled (520 k and 60 k), which halves the signal current of the last stage. Two other candidates were
tried in the same scratch testbench and dropped. A class-AB output, with the PMOS source coupled to the first
stage through 1 pF, gave 72 against 76 Ohm at 1 MHz, because the coupling capacitor loads the first stage and
the PMOS gm is small at 40 uA. A 4 pF capacitor to AVSS at the middle of Rp smoothed the step but changed the
high-pass and the tail. A separate buffer for RG was not built, because the random offset between two buffers
moves the baseline by 8.6 times their difference and because it needs a second strong buffer.

With that buffer VBL moved 0.070, 0.055 and 0.081 mV at tt, ss_cold and ff_hot, which is 0.60, 0.47 and 0.70 mV
at SH (frames, schematic). The frames testbench had taken the last stage's gain as 9 and now takes 9.6, its real 1 +
RF/RG, so that the image at SH is not understated. The buffer's loop crosses unity at 34 to 40 MHz with 74 to
87 degrees of phase margin and 13.8 to 17.4 dB of gain margin (stability, schematic). The cost is 0.16 mW of
power (1.76 mW to 1.92 mW at tt), 0.0005 pe of noise from the doubled RF and RG (0.0065 pe to 0.0070 pe at tt)
and 10 degrees of the last stage's phase margin (80 to 70 degrees at tt).

**VBL movement at the crossings.** The crossing run then read 0.997 mV of VBL image at SH at ff_hot_wcs, against
the 1 mV of the row ``vbl_at_sh``. A scratch copy of the model's chain deck (bias, CSA, shaper, extracted
tag_core and probe buffer with both holds tracking) with a 5 pe pulse and VBL, PZ, the gain node and the CSA
output saved showed where that figure comes from (schematic). VBL rose 0.59 mV 15 ns after the pulse, while the
CSA edge passed through Cpz and the current in Rp rose by 1.44 uA in 30 ns, and it was back near its level 45 ns
after the pulse. The frames testbench holds the baseline 51 ns after the pulse. From 50 to 90 ns PZ fell from
161 mV to 104 mV while the first Sallen-Key stage drew its charge through R1, the current in Rp fell by 0.5 uA,
and VBL dipped by 0.09 mV at tt and 0.105 mV at ff_hot_wcs. The slow part was small: VBL rose 0.03 mV by 0.6 us
while the current in RG climbed to 1.7 uA. So the figure is the dip at ff_hot_wcs and the slow rise at tt, and
both are the buffer's inductive output impedance times di/dt. The dip comes from Rp (RG carried 0.003 uA at
70 ns), so larger RF and RG would not have removed it.

The same scratch folder holds a testbench of the buffer alone, with Rp and RG returned to VBLREF, an AC current
into VBL and Tian's probe on a second copy. The old buffer's impedance was 40, 192 and 376 Ohm at 1, 5 and 10 MHz
at tt, and 52, 253 and 487 Ohm at ff_hot_wcs. It follows s (Cc + C_N2) / (gm1 gm2) rather than s Cc / (gm1 gm2),
because the gate of the 200 um output device (0.42 pF) adds to the 0.94 pF Miller capacitor, with gm1 = 0.24 mS
and gm2 = 1.09 mS at tt. At a fixed current the sizes of a Miller follower can move that by a few tens of
percent at most.

Attempt 4 coupled the gate of the output source MP5 to N2 through 2.4 pF, biased from PB through rhigh, for a
class-AB output. It gave 42.7 Ohm against 39.5 Ohm at 1 MHz at tt, worse than before, because MP5 (120 um by
2 um, gm 0.43 mS) puts 0.74 pF of gate on N2.

Attempt 5 is the present buffer. ``vbl_opamp`` keeps its name and pins, and VBL is now held by a flipped
voltage follower inside the loop of the old input stage. The PMOS pair (120 um by 1 um, 30 uA tail) drives node G,
which has 1.94 pF to AVSS and is the gate of MCG, a PMOS common-gate device with its source and n-well on VBL.
MCG's drain D carries a 20 uA sink and drives the NMOS shunt MN5 (60 um by 0.5 um, 35 uA), and MPS brings 55 uA
into VBL. Any current into VBL is answered by the local loop through MCG and MN5, and the outer loop sets the DC
level. G sits at 0.33 V at ss_cold and 0.43 V at ff_hot, so the mirror load is 12 um by 2 um to keep MN4
saturated. VBL sits 2.5 mV above VBLREF at tt, which moves the baseline by about -0.7 mV.

The first cut had only 37 fF on D. Its impedance was 12 Ohm at 5 MHz at ff_hot_wcs, but the local loop, probed at
the gate of MN5, had 13 degrees of phase margin and the impedance peaked at 7.2 kOhm at 193 MHz. A capacitor from D
to AVSS raised that margin only to 37 degrees at 0.94 pF, where the image at SH (estimated from the impedance and
the saved currents) was back at 0.72 mV. A Miller capacitor from D to VBL turns MN5 into a diode at high frequency,
which damps the output node: 0.38 pF gives 68 to 72 degrees in the local loop at tt, ss_cold, ff_hot and
ff_hot_wcs, and 64 degrees at ff_hot with 100 fF more on VBL. The input pair's tail current was first cut to 20 uA
with a 24 um mirror, which raised the noise by 1.3% at tt and ff_hot_wcs, so it is back at 30 uA. An output source
of 50 uA (90 uA in the buffer) then left the operating point of the frames testbench unsolved at ff_hot_wcs (gmin
stepping, source stepping and the transient operating point all failed), while 55 uA solves at every corner and
crossing in the same deck, so 55 uA was kept.

The figures below are from the schematic with the extracted tag_core. The output impedance, the local loop and
the buffer's current come from the scratch testbench, and the rest from the named testbenches.

.. list-table::
   :header-rows: 1

   * - Figure
     - old buffer
     - present buffer
   * - output impedance at 1, 5 and 10 MHz, tt, Ohm
     - 40, 192, 376
     - 2, 22, 83
   * - output impedance at 1, 5 and 10 MHz, ff_hot_wcs, Ohm
     - 52, 253, 487
     - 2, 37, 134
   * - highest output impedance, tt, kOhm
     - 2.0 at 150 MHz
     - 1.6 at 125 MHz
   * - buffer current at tt, uA
     - 100.9
     - 95.5
   * - VBL image at SH at tt, ss_cold and ff_hot, mV (frames)
     - 0.60, 0.47, 0.70
     - 0.19, 0.25, 0.19
   * - the same at ss_cold_3v6, ff_hot_3v0, ss_cold_bcs, ff_hot_wcs, tt_wcs and tt_bcs, mV (frames)
     - 0.48, 0.71, 0.71, 0.997, 0.65, 0.71
     - 0.17, 0.20, 0.23, 0.34, 0.22, 0.28
   * - shaper baseline at tt, ss_cold and ff_hot, V (frames)
     - 1.005, 1.073, 0.931
     - 1.004, 1.072, 0.930
   * - VBL loop at tt, ss_cold, ff_hot and ff_hot_wcs, degrees and dB (stability)
     - 80.0/15.6, 86.5/13.7, 73.2/17.1, 83.0/16.3 (scratch)
     - 73.0/17.9, 73.6/18.5, 72.2/17.3, 73.8/18.6
   * - local loop at the nine corners and crossings, degrees (scratch)
     -
     - 68.1 to 71.9, gain margin above 29 dB
   * - noise at tt, ss_cold, ff_hot and ff_hot_wcs, pe (noise)
     - 0.00704, 0.0069, 0.0073, 0.00809
     - 0.00705, 0.00686, 0.00733, 0.00810
   * - INL at tt, ss_cold and ff_hot, % (inl)
     - 0.0549, 0.0196, 0.0709
     - 0.0576, 0.0219, 0.0739
   * - tail at tt, ss_cold and ff_hot, % (inl)
     - 0.00539, 0.00604, 0.00176
     - 0.00529, 0.00560, 0.00176
   * - power at tt, mW (power)
     - 1.919
     - 1.902

The old buffer's figures at ss_cold and ff_hot for noise are those of the last sign-off, and the others were run
again with its netlist put back in place of the new one. Every frames run converged without gmin or source
stepping trouble at the nine corners and crossings. The stability testbench breaks the VBL buffer's loop between
VBL and the inverting input, so it reads the outer loop. The local loop lies inside the cell and no testbench
breaks it. Its figures come from the scratch testbench, with the probe at the gate of MN5.

INL is 5%, 12% and 4% higher at tt, ss_cold and ff_hot, and the tail 2%, 7% and 0% lower. Both figures sit far
below their limits (1% and 0.05%), and at this size they carry the scatter of the held values. The residuals of
the six held amplitudes at ss_cold, from 0 to 5 pe, are -21, +157, -178, +9, -7 and +40 uV with the old buffer
and +5, +161, -199, -27, -20 and +79 uV with the new one, so the largest term is the 2 pe frame in both. At
ss_cold with the old buffer, a 0.5 mV source in series with its input left INL unchanged but moved the tail by
1.8%, and a 3.84 mV source (the new buffer's offset against the old one) dropped the 3 pe amplitude alone by 1.1
mV and gave 0.100% of INL. Removing the new buffer's 3 mV offset the same way left its INL at 0.0218%. The change
is therefore not the DC level of VBL. In scratch copies of the linearity testbench with VBL driven by an ideal
follower of VBLREF in place of the buffer, INL reads 0.0577%, 0.0217% and 0.0739% and the tail 0.00529%, 0.00571%
and 0.00177% at tt, ss_cold and ff_hot, within 1% of the new buffer's INL. The old buffer's lower INL therefore
came from its departure from an ideal VBL, most likely its VBL error at the peak hold (5, 3, 5, 7 and 9 uV for 1
to 5 pe at tt, about 8.6 times that at SH), which happened to offset part of the shaper's bow. The overload and
power-up testbenches at tt read 0 wrong decisions with the new buffer.

The threshold testbench with 16 mismatch samples gave -0.023 to +0.005 pe at tt, +0.009 to +0.040 pe at ss_cold
and -0.052 to -0.027 pe at ff_hot, against -0.018 to +0.004, +0.012 to +0.037 and -0.048 to -0.029 pe at
the last sign-off.
Three ff_hot samples (-0.052, -0.052 and -0.051 pe) fall outside the stretch goal of 0.05 pe. Without mismatch,
both buffers give -0.0398 pe at ff_hot, so the buffer does not move the threshold, and the wider spread most
likely comes from the mismatch draws, which are taken in netlist order and shift when the buffer's device count
changes (not verified). Sample 7 at tt stopped with "timestep too small, trouble with node avdd" at the strobe
edge at 13.45 us, the failure of the entry on threshold runs at the strobe edge below. Run by hand at reltol=1e-4
it decides at -0.0070 pe.
The sign-off run with the power cut and the new buffer together, after the frame-table sources got 1 ns edges,
gave -0.024 to +0.005 pe at tt, +0.005 to +0.037 pe at ss_cold and -0.051 to -0.026 pe at ff_hot, so the
stretch goal is still missed at ff_hot by 0.001 pe and stands in ``signoff/pending``. The row
``threshold_error`` is met at every sample.

VBL now moves 20 to 40 uV, more than 30 times under the 1 mV of the row ``vbl_movement``, and signoff took
such a figure for a misprinted unit and left the row unmeasured. The frames testbench therefore lists
``vbl_move_mv`` under ``as_printed``.

**Local loop of the VBL buffer without a testbench.** The stability testbench broke the VBL buffer only between
VBL and the inverting input, so the local loop of the flipped follower (VBL through MCG to D, and through MN5
back to VBL) had been shown only in the scratch testbench. The gate of MN5 is now a pin of its own, DG, beside D
(the drains of MCG and MSK and the bottom plate of CM), and ``vbl_buffer`` ties the two. Every testbench and
the channel therefore see the same circuit as before. A scratch operating point of the shaper at tt gave the
same ten digits for VBL, G, D, N1, TAIL, PB and the AVDD current before and after the change (schematic).

The stability testbench now has a seventh copy, ``vbl_local``, built like the ``vbl`` copy with the outer loop
closed. It places ``vbl_opamp`` itself and puts Tian's probe between D (driver) and DG. The break is at a gate, and
CM stays on the driving side, so the probe reads the loop that the tie closes. A scratch copy of the testbench with
this copy alone read 56 dB of loop gain at 1 kHz and a lowest phase of -128 degrees at tt. The phase never falls
below -180 degrees up to the 10 GHz end of the sweep at any corner or crossing, so the printed gain margin is the
bound at 10 GHz. The rows ``phase_margin`` and ``gain_margin`` judge the new copy along with the others. The six
other loops print the same figures as before the change, to the last digit, at tt, ss_cold and ff_hot (the same
bench run on a copy of the parent commit).

.. list-table::
   :header-rows: 1

   * - Corner
     - unity gain, MHz
     - phase margin, degrees
     - gain margin, dB
   * - tt
     - 202
     - 72.9
     - 29.1
   * - ss_cold
     - 225
     - 74.1
     - 28.5
   * - ff_hot
     - 175
     - 71.4
     - 29.8
   * - ss_cold_3v6
     - 230
     - 74.5
     - 28.4
   * - ff_hot_3v0
     - 172
     - 71.0
     - 30.0
   * - ss_cold_bcs
     - 224
     - 71.2
     - 28.9
   * - ff_hot_wcs
     - 176
     - 74.3
     - 29.4
   * - tt_wcs
     - 202
     - 74.2
     - 29.0
   * - tt_bcs
     - 201
     - 71.3
     - 29.4

The first three rows come from ``signoff sim signoff/knitag.toml stability --corner tt`` and the same with
``--corner ss_cold,ff_hot -j 2``, and the crossings from ``signoff sim benches/crossings.toml stability --corner
ss_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 2``. The runs use the schematic with
the extracted tag_core, which the ``vbl_local`` copy does not contain. The margins are 1 to 3 degrees above the
scratch testbench's 68.1 to 71.9 degrees, most likely because that testbench returned Rp and RG to VBLREF in
place of the shaper (not verified). Noise and power at tt are unchanged at 0.00727 pe and 1.568 mW
(``signoff sim signoff/knitag.toml noise --corner tt`` and the same for power, schematic with the extracted
tag_core).

**Tail after 5 pe.** The linearity testbench read a tail of 0.075%, 0.121% and 0.020% at tt, ss_cold and
ff_hot. At tt the 5 pe response crossed zero at 3.1 us and undershot to -1.4 mV (-0.14%) at 3.5 us, and a slower
part of -0.1 to -0.3 mV followed with the CSA's 1.5 us decay. At ss_cold every RC product is 21% longer and the
undershoot lay on the next baseline hold (-1.2 mV at 4.25 us), while at ff_hot it had passed before the hold.
The pole-zero match is the most sensitive term: 3% on Rpz moves the tail by 0.27% at tt.

The third attempt fitted the pole placement at all three corners together with the real opamps. The AC response
from IN to SH of the analog chain (bias, CSA and shaper, with tag_core tracking) was turned into the 1 to 5 pe
frame sequence of the linearity testbench by an inverse FFT, and it reproduced the transient tails within 10%. A
damped Gauss-Newton fit moved R1, R2 and C1 of both Sallen-Key stages, Rpz, Rp and RF together. Its residuals
were the tail at each corner, the 5 pe response 0.3 us before and after the hold (for margin against timing),
the peak time and the gain. Six iterations gave the values now in ``shaper.spice``, and RF was trimmed
afterwards for 200 mV/pe at tt. The fit scripts were run outside the repository and are not part of it. The
tail is now 0.0032%, 0.0127% and 0.0075% at tt, ss_cold and ff_hot with the new VBL buffer (inl, schematic),
and the peak came 60 ns earlier at tt, for which the tester procedure picks DELAY = 33 in place of 35.

**Shaper baseline at the resistor corners.** The frames testbench read a baseline of 0.972 V at tt, 1.067 V at
ss_cold and 0.877 V at ff_hot against 0.9 to 1.1 V. VREF was 10 uA into 100 kOhm of rppd, so it followed the
resistor corner of plus and minus 10% and read 0.996, 1.088 and 0.907 V. IREF is the only accurate quantity
that the channel receives, so a level that does not follow the resistor has to come from a device. A sweep of hv
NMOS and PMOS diodes over tt, ss and ff at -20, 27 and 85 C showed that a 10 um by 10 um NMOS at 10 uA sits
near its zero-temperature-coefficient current. Its VGS moves by about 15 mV over the temperature range at each
process corner, and what remains is the threshold shift of the ss and ff models, about 6%, which no MOS-only
level removes. The 100 kOhm resistor is now an NMOS diode of 10.7 um by 10 um, and VREF reads 1.028, 1.093 and
0.960 V. VCM and VBLREF still come from that one node through equal rhigh filters, so findings S2 and S4 hold
as before. The baseline is 1.005, 1.073 and 0.931 V (frames, schematic), and the held 5 pe peak reaches 2.006,
1.985 and 2.038 V (inl, schematic), inside the hold switches' 2.1 V.

**Threshold run time, reltol.** With reltol=1e-3 in the threshold testbench alone, one sample takes 51 s at tt
against 95 s, and the trip charge moved by one bisection step (0.0016 pe).

**Latch decisions at the strobe edge.** Sixteen mismatch samples at each corner of the threshold testbench,
run after the shaper changes above, gave one wrong trip charge and one crash. At ss_cold sample 7 the 0.4 pe
frame decided low and the bisection ended at +0.101 pe. The saved waveforms show STB crossing from 0 to 1.7 V
in a single 0.6 ns time step, after which the latch resolved against a preamplifier difference of 0.23 V. At tt
sample 5 the run stopped with "timestep too small" at the same strobe edge. Run by hand at reltol=1e-4, both
decks decide right (+0.041 pe and +0.010 pe), and all 48 samples lie within -0.041 to +0.043 pe, except tt
sample 13, which then stops with "timestep too small" at that edge. The channel as it was before the shaper
changes shows the same failures at reltol=1e-3 (three tt samples at -0.101 pe, a crash at tt sample 4 and at
ss_cold sample 2), so they belong to the testbench's time step at the strobe and not to the shaper.

**Threshold runs stopped at the strobe edge.** With the mirrored latch, 8 of 48 threshold samples ended with
"timestep too small, trouble with node avdd" at or just after the rising edge of the strobe phase source,
while every node was quiet and the steps had grown to 15 ns. Slower phase-source edges (500 ps) and a 1 TOhm
shunt on every node each moved the failures to other samples, method=trap stalled, and reltol=1e-4 finished
them at several times the run time. The step was the cause: with reltol=1e-3 the solver reached the strobe edge
with 15 ns steps and could cross it in one. The threshold testbench now sets trtol=1 (the default is 7), and
the seven samples that had failed finish with trip charges in line with the rest, at about 50 s a sample at tt
against 30 s.

**Threshold runs stopped at the peak-hold edge.** The first sign-off run after the power cut and the new VBL
buffer (``signoff run signoff/knitag.toml``, extracted core) lost tt samples 6 and 7 of the threshold testbench to
"timestep too small, trouble with node avdd" at 13.4755 us, the falling edge of the peak-hold phase in the second
bisection frame. Every other sample finished. The frame-table sources had 100 ps edges ahead of the kit
buffers, which the core testbench had already given up for the same failure. With 1 ns source edges, copies of
both runs finished with -0.0148 and -0.0086 pe, in line with the other 14 samples at tt. The frame-table
sources of the threshold, linearity and droop testbenches now have 1 ns edges. The linearity testbench, which shares
these sources, read an INL of 0.144% at ff_hot in the first sign-off run and 0.067% in the second, with 1 ns
edges, and 0.036% and 0.016% at tt and ss_cold in the second. Both are far inside the 1% limit, and the cause of
the difference was not looked into.

**Probe baseline not settled.** Once PROBE had its 1 MOhm tester input, the probe testbench read an 84% peak error
at ss_cold. The probe buffer is off until reset ends and the sequencer takes TEST, so PROBE started from 0 V and
was still slewing at the first SYNC edge. The probe testbench now puts its test frame 2 us later. The frames and
power testbenches keep their test frame at 0.5 us, because the tester procedure takes only the peak time there.

Drawn core
----------

``layout/tag_core.py`` draws ``tag_core`` with the kit's PCells, and ``make layout`` writes
``build/gds/tag_core.gds``. The two hold capacitors sit side by side at the top, mirrored about the centre line,
and their top plates are strapped on TopMetal1 to two Metal4 lanes in the gap between them. The lanes run down the
centre over a grounded Metal3 plate with a grounded Metal4 line between them, and every channel that carries a
hold net has a grounded Metal1 floor. A grounded TopMetal1 strip runs between the two top plates above the
straps. No routing runs over or under the capacitors. Below them come the switches
(each beside its half-size dummy, with the threshold switches on the AZ side and a shorted copy on the peak side),
the two rows of the crossed follower quad, the two rows of the crossed preamplifier quad with dummy ends on AVSS,
the bent loads and one row of latches. The follower dummies sit in their half's own well, so every terminal of a
follower dummy is on that half's source net. LVS drops the shorted dummies. The ports AZ_BOT and BOT_GND, which the
charge threshold integrator and its own phase will drive, have tracks that run out to the core's left edge.
``make layout-png`` redraws ``doc/tag_core_layout.png``.

The figures below come from ``signoff extract``, ``signoff run signoff/tag_core.toml --only drc,lvs`` and
``signoff sim ... --corner tt --samples 0`` on the extracted core unless another run is named.

**Loads too long to draw straight.** R1 and R2 were 1 um by 345 um, which would have made the core about 350 um
tall. Each is now an rppd PCell with 15 bends. The kit's model takes leff = (b + 1) l + b (2 weff / kappa + ps),
so 20.375 um segments gave 345.0 um again, and the schematic read l = 20.375u and b = 15. When the latch was
mirrored the loads went to 422 um (110 kOhm), which is 25.19 um segments with the same 15 bends. LVS reports the
PCell's segment length and bends.

**PCells stacked at the origin.** In the first trial layout every instance sat at the origin and LVS reported
drain and source shorted to the substrate. ``pya.DTrans(x, y)`` with two numbers is a rotation code and a mirror
flag, not a displacement. The script places instances with ``pya.DTrans(pya.DVector(x, y))``.

**A failed script passed.** ``klayout -zz`` exits 0 when a script raises ``SystemExit`` with a message, so a
routing failure left no GDS and no error. The script raises ``RuntimeError``, which exits 1, and the make target
checks that the GDS exists.

**Stubs crossing in the latch channel.** The NMOS latch row was first turned over so that it met the PMOS row in
one channel. Stubs coming down from one row and up from the other then sat within 0.45 um of each other in both
orders, and no track order could keep them apart. The latch is now one row, NMOS beside PMOS, with every terminal
in the channel above it.

**First DRC run.** The kit's deck found 244 Metal2, 34 Metal3 and 2 Metal4 pads under the 0.144 um2 minimum area,
and pSD closer than 0.31 um between the follower halves and their dummies at 0.6 um active spacing. The pads
between the two ends of a via stack are now 0.73 um tall and the PMOS actives 0.8 um apart. Tall pads at the ends
then broke the Metal2 spacing on the 0.5 um track pitch, so only the inner pads grow, and three single-terminal
tracks then missed the Metal2 area, so every track is at least 0.6 um long. DRC then found no violation.

**Alpha on the extracted core.** The core testbench reads alpha = 0.945 at tt on the extracted core, against 0.962
on the schematic without estimated wire loads (the same testbench with ``--schematic``) and the 0.958 quoted with
the estimated 10 fF. The extraction puts 60 fF of wiring on AZ_TOP: 32 fF to AVSS, most of it the floor and lane
shield under the top-plate wiring, 10 fF to FA, which the follower bootstraps, 7 fF to the two AZ phases and 3 fF
to AZ_BOT. ``alpha_typical`` in ``benches/vth_scale.spice`` is now 0.945, so k_th = 211.6 mV/pe and a 0.3 pe
threshold is VTH = 63.5 mV.

**Held baseline pulled by the peak hold wiring.** The droop testbench (channel, extracted core, tt, 85 C) read
1.34 mV at 5 pe against 0.023 mV on the schematic. The extraction showed 1.70 fF from HOLD_PK and 0.99 fF from SH
to AZ_TOP, and both swing by about 1 V at 5 pe. The crossed follower quad ran the two hold tracks side by side
through its second channel. An AVSS track now runs between them, the coupling fell to 0.84 fF and the droop to
0.94 mV at 5 pe (0.021 mV at 0 pe). The SH part is the wiring of the switches themselves.

**Source impedance at SH.** The core testbench drives SH through the last stage's output impedance. An AC run of
the gain stage with its opamp and the bias at tt, with both holds as 2 kOhm and 2.1 pF as its load, gave
|Zout| = 200 Ohm at 100 kHz, 2.85 kOhm near 3 MHz and 2.36 kOhm at 10 MHz. That run was a hand run outside the
project. The testbench uses 2.4 kOhm, the value at 10 MHz.

**Core testbench tolerance.** In a first version that bisected in nine steps over 0 to 120 mV, reltol=1e-3 with
a 10 ns step took 5.6 s a sample at tt, but at ff_hot the trip step moved by 3.75 mV (0.019 pe) against
reltol=1e-4. With reltol=1e-4 the trip step at tt was the same for 20, 10 and 5 ns steps, and at ff_hot for 20 and
10 ns. The testbench keeps reltol=1e-4 and a 20 ns step and now bisects in eight steps over 20 to 100 mV (0.31 mV,
0.0016 pe). Model evaluation took 24 of the 28 s of the nine-step run, and a mismatch sample now takes about 26 s
at tt, against the 10 s planned.

**First stop reported as non-convergence.** ngspice prints "Too many iterations without convergence" when the first
transient of the core testbench reaches its first ``stop``. A run of the first frame without any stop gave the
same held baseline, held peak and decision to all printed digits, so the message does not mark a failed point.

**Timestep too small at a phase edge.** Four of the 48 mismatch samples of the core testbench (ss_cold samples 3
and 10, ff_hot sample 5, tt sample 7) stopped with "timestep too small" exactly where a 100 ps edge of a strobe or
peak-hold source began, in frames whose step lay 20 mV or more from the trip, so the latch was not metastable.
Each remedy on the solver moved the failure to another sample: a shunt of 1 TOhm on every node (``rshunt=1e12``)
let samples 10 and 5 through but stopped sample 3, and the trapezoidal rule let those three through but stopped
sample 7. A higher iteration limit (``itl4=100``) and looser absolute tolerances did not help. With 1 ns edges on
the frame-table sources, ahead of the same kit buffers, all four samples ran with the default solver settings and
gave +0.0008, +0.0023, +0.0039 and +0.0148 pe, the same trip as the runs that had passed to one bisection step.
The core testbench therefore has its own frame-table sources with 1 ns edges.

With the mirrored latch, tt sample 6 of the core testbench stopped with "timestep too small" again, exactly at the
start of the second frame's strobe edge, after a step of several ns, and trtol=1 did not help. A 10 ns output
step, 2 ns source edges and a 5 ns largest step each let it through with the same trip (-0.0055 pe). The
testbench now holds the largest step to 5 ns, which costs about 10% of its run time, and all 48 samples finish
(``signoff run signoff/tag_core.toml --only spec``, 239 s on 8 cores).

**Junction areas in the extraction.** The extracted netlist gives each net's whole diffusion area and perimeter
to one of its devices and leaves as = ps = 0 on some others, which the kit's MOS wrapper then recomputes from the
width. On the hold nets this adds one recomputed drain of the 2 um PMOS dummy on HOLD_PK (about 0.7 um2, under
1 fF against 2 pF), and the rest falls on AVDD and AVSS. It was read from the extracted netlist of the droop run
and left as it is.

**Held baseline pulled through the plates and the switch terminals.** After the AVSS track between the hold
tracks, the droop testbench (channel, extracted core, 85 C) still read 0.90, 0.76 and 1.10 mV at 5 pe at tt,
ss_cold and ff_hot, against 0.015 to 0.027 mV on the schematic. SH, HOLD_PK and the peak follower's source FP
all rise by about 1 V at 5 pe, and each fF from them onto AZ_TOP cost about 0.4 mV. The extraction that
``signoff extract`` writes put these couplings on AZ_TOP:

* 0.84 fF from HOLD_PK, mostly the side walls of the two plates' TopMetal1, which face each other 8 um apart
  along 36.5 um. That is just inside the extractor's 8 um halo.
* 1.04 fF from SH. The Metal3 stubs of the four AZ switches ran 7 um beside the AZ_TOP stubs up to the
  channel, and their via pads faced each other 0.63 um apart. A Magic run of the two main switches alone gave
  0.31 fF between drain and source strips inside the devices (0.20 fF for the 4 um PMOS, 0.10 fF for the 2 um
  NMOS), and no wiring change removes that part.
* 0.13 fF from FP, from the AZ_TOP track that ran just under the peak follower.

The layout now has a grounded TopMetal1 strip between the plates, from 1.68 um above the straps (the TopMetal1
spacing) to the top. Below the caps the hold tracks sit at the bottom of the channel under AVSS, so their stubs
are 3 um long. The SH terminals of the main switches leave from the foot of their strips, away from the AZ_TOP
via pads, and go down to the next channel, where SH has the top track and AVSS lies between it and the hold
tracks. FA is the top track of the channel between the follower rows, so AZ_TOP no longer runs under the peak
follower. Each step was checked with a Magic extraction of a scratch copy before the droop runs.

.. list-table::
   :header-rows: 1

   * - Coupling onto AZ_TOP, fF (``signoff extract``)
     - before
     - after
   * - SH
     - 1.041
     - 0.415
   * - HOLD_PK
     - 0.843
     - 0.166
   * - FP
     - 0.127
     - 0.034
   * - fixed nets (AVSS, AVDD, the phases, AZ_BOT and the rest)
     - 49.9
     - 48.1
   * - FA, which the follower bootstraps
     - 10.1
     - 12.5

.. list-table::
   :header-rows: 1

   * - droop at 0, 0.35 and 5 pe, mV (extracted core, ``signoff sim signoff/knitag.toml droop``)
     - tt
     - ss_cold
     - ff_hot
   * - before
     - 0.023, 0.044, 0.902
     - 0.015, 0.040, 0.760
     - 0.031, 0.050, 1.096
   * - after
     - 0.037, 0.016, 0.239
     - 0.028, 0.010, 0.205
     - 0.048, 0.022, 0.292

AZ_TOP's capacitance to fixed nets fell by 1.8 fF, about 1.5% of its 0.12 pF of parasitics, so alpha moves by
under 0.1% (0.9417 to 0.9423 in the model's core run at tt). Most of what is left at 5 pe is the switches' own
0.31 fF. The shorter hold stubs also took about 1.5 fF off each hold's coupling to its own track phases, which
moved the pedestals that the model reads from the core (``model/core.sp``, tt) from -3.33 to -2.30 mV on AZ_TOP
and from -2.00 to -1.46 mV on HOLD_PK. The model testbench at tt then read 0.26% and 0.10% at 1 and 5 pe
against 0.12% and 0.10% before. The sign-off run of ``tag_core`` after the change gave the core row as before:
-0.018 to +0.001, -0.015 to +0.002 and -0.021 to -0.002 pe at tt, ss_cold and ff_hot.

**TopVia1 enclosure.** The first DRC run of the plate shield found TV1.d (TopMetal1 enclosure of TopVia1, 0.42 um)
at its via, which sat 0.19 um inside the strip's end. The via now sits 0.49 um inside.

Corner crossings
----------------

The short testbenches of every block were run once at the crossings that the specification's ranges allow, with
``make crossings`` (configuration ``benches/crossings.toml``, outside CI) on 2026-12-23, on the schematic with the
extracted tag_core and the nominal sample. The crossing corners are ss at -20 C and 3.6 V (ss_cold_3v6), ff at
85 C and 3.0 V (ff_hot_3v0), and the transistors against the passives: ss with bcs passives at -20 C and 3.0 V
(ss_cold_bcs), ff with wcs passives at 85 C and 3.6 V (ff_hot_wcs), and tt at 27 C and 3.3 V with wcs and with
bcs passives (tt_wcs, tt_bcs). The droop row runs at 85 C at every corner.

.. list-table::
   :header-rows: 1

   * - Row (testbench)
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_cold_bcs
     - ff_hot_wcs
     - tt_wcs
     - tt_bcs
   * - wrong decisions (frames)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - threshold error, pe (threshold)
     - +0.021
     - -0.038
     - -0.038
     - +0.021
     - +0.021
     - -0.040
   * - shaper baseline, V (frames)
     - 1.073
     - 0.931
     - 1.073
     - 0.930
     - 1.005
     - 1.005
   * - VBL movement at SH, mV (frames)
     - 0.48
     - 0.71
     - 0.71
     - 1.00 (0.997)
     - 0.65
     - 0.71
   * - droop at 5 pe and 85 C, mV (droop)
     - 0.76
     - 1.11
     - 1.11
     - 0.76
     - 0.76
     - 1.11
   * - INL, % (inl)
     - 0.055
     - 0.044
     - 0.044
     - 0.040
     - 0.031
     - 0.046
   * - tail, % (inl)
     - 0.004
     - 0.002
     - 0.002
     - 0.022
     - 0.013
     - 0.002
   * - noise, pe (noise)
     - 0.0069
     - 0.0073
     - 0.0061
     - 0.0081
     - 0.0074
     - 0.0067
   * - lowest phase margin, degrees (stability)
     - 71.6
     - 69.7
     - 69.2
     - 71.9
     - 71.8
     - 69.4
   * - lowest gain margin, dB (stability)
     - 13.6
     - 17.5
     - 15.3
     - 16.4
     - 15.0
     - 16.3
   * - probe peak error, % (probe)
     - 0.023
     - 0.007
     - 0.006
     - 0.023
     - 0.023
     - 0.0004
   * - probe time error, ns (probe)
     - 9.9
     - 9.9
     - 9.0
     - 12.5
     - 7.4
     - 7.4

Every row is within its limit at every crossing. The VBL image at SH at ff_hot_wcs (0.997 mV against 1 mV) has
almost no margin, and the threshold error with bcs passives (-0.038 to -0.040 pe before mismatch) is the largest
of any corner, because cap_cmim at its low end raises the charge gain of Cf. The level shifters switched from
DVDD = 1.08 V against AVDD = 3.6 V at ss_cold_3v6 in every testbench.


**Crossings after the power cut and the new VBL buffer.** Once the CSA, the opamp bias lines and the VBL buffer
had changed, ``make crossings`` was run again on 2026-12-24 (schematic with the extracted tag_core, nominal
sample). The stability figures come from a run of the same seven-loop testbench at the six crossings
(``signoff sim benches/crossings.toml stability --corner ss_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs
--samples 0``) after the buffer's local loop was added, which gave the same lowest margins as the six-loop run.

.. list-table::
   :header-rows: 1

   * - Row (testbench)
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_cold_bcs
     - ff_hot_wcs
     - tt_wcs
     - tt_bcs
   * - wrong decisions (frames)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - threshold error, pe (threshold)
     - +0.018
     - -0.037
     - -0.038
     - +0.020
     - +0.020
     - -0.038
   * - shaper baseline, V (frames)
     - 1.072
     - 0.929
     - 1.072
     - 0.929
     - 1.004
     - 1.004
   * - VBL movement at SH, mV (frames)
     - 0.20
     - 0.15
     - 0.12
     - 0.28
     - 0.20
     - 0.10
   * - droop at 5 pe and 85 C, mV (droop)
     - 0.75
     - 1.09
     - 1.09
     - 0.75
     - 0.76
     - 1.09
   * - INL, % (inl)
     - 0.029
     - 0.030
     - 0.041
     - 0.038
     - 0.026
     - 0.042
   * - tail, % (inl)
     - 0.010
     - 0.008
     - 0.005
     - 0.017
     - 0.016
     - 0.006
   * - noise, pe (noise)
     - 0.0070
     - 0.0077
     - 0.0063
     - 0.0083
     - 0.0076
     - 0.0069
   * - lowest phase margin of seven loops, degrees (stability)
     - 71.8
     - 70.0
     - 69.5
     - 72.1
     - 72.0
     - 69.6
   * - lowest gain margin of seven loops, dB (stability)
     - 18.4
     - 17.3
     - 17.2
     - 18.6
     - 18.6
     - 17.2
   * - probe peak error, % (probe)
     - 0.023
     - 0.010
     - 0.005
     - 0.023
     - 0.024
     - 0.002
   * - probe time error, ns (probe)
     - 7.4
     - 12.5
     - 9.9
     - 7.4
     - 11.2
     - 9.9

Every row is within its limit at every crossing. The VBL image at SH is now 0.28 mV at ff_hot_wcs, against
0.997 mV before, and the noise there is 0.0083 pe. The threshold error before mismatch is still largest with bcs
passives, for the reason given above.

**Operating point lost at ss, -20 C, 3.6 V.** The first crossing run read 469 pe of noise and no unity-gain
crossing in the stability testbench at ss_cold_3v6, while every transient testbench at that corner was right.
Gmin and source stepping had failed in both, and the transient operating point left the shaper output at
0.025 V. The noise testbench and the last-stage copy of the stability testbench loaded PROBE with 10 pF and no
DC path, and the six IREF nodes of the stability testbench had only their current sources, which the channel
fixture had been given long before (1 MOhm on PROBE, 100 MOhm on IREF). With the same DC paths both testbenches
find the operating point at every corner, and the figures above come from that run.

Sequencer layout
----------------

**Density rules in the block's DRC.** The first run of the flow's KLayout target (``make drc``) reported 15
errors on a routed sequencer that the router and the antenna check had left clean. Every one was a global
density or 800 um window rule (AFil, GFil, M1 to M5 ``j/k``, M1Fil to M5Fil, TM1 and TM2 ``c/d``). A run with the
flow's metal fill (``USE_FILL = 1``) still left 13 of them, because a 138 um die holds too little of each layer
whatever is filled. These rules are judged on the chip after its fill, so ``flow/run_flow.py`` lists them and
counts every other rule of the deck.

**Decap fill after routing.** The platform's fill list holds ``sg13g2_decap_4`` and ``sg13g2_decap_8``, whose
supply Metal1 reaches into the row. The flow places fill after detailed routing, where the router has not seen
those shapes. A trial run with them was clean in the router and in the minimal KLayout deck, which has no check
for a short, so they are left out of ``FILL_CELLS`` rather than trusted.

**Sequencer with the charge threshold mode.** ``signoff sim signoff/knitag.toml flow`` on the sequencer with QMODE,
QCODE and the nine new outputs gives a worst setup slack of 8.407 ns at the slow and 9.191 ns at the fast corner, a
worst hold slack of 0.347 ns and 0.118 ns, 0 violations, 6,305 um2 of standard cells (4,474 um2 before) and 89.8 uW
on ten frames in QTH mode at QCODE 63 (80.7 uW before, on VTH frames). The area grew with the 17 new registers (45
in all), the logic around them, and the flow's buffers, of which 32 now sit on the ports. The workload runs in QTH
mode at QCODE 63, where every output line moves. A scratch copy of the workload with QMODE low, run on the same
routed netlist and read by ``flow/power_workload.tcl``, gives 88.1 uW on VTH frames. A scratch OpenROAD script on
the routed design of that run read the six ``q_bit`` outputs within 12 ps of each other at typical and 19 ps at the
slow corner, against the 1 ns of skew that the step's budget allows.

Real-number model
-----------------

**String cases in Icarus.** The first parameter reader used ``case (name)`` on a string. Icarus compiled it and
then stopped at run time with "%cmp/u operand width mismatch", and ``line.getc(0)`` is not a string method in
Icarus. The reader in ``model/knitag_channel.sv`` compares names with an ``if`` chain and indexes the line.

**Comparator offset of 141 mV.** The first extraction at typical gave a comparator offset of 0.141 V against
the 0.02 pe spread of the core testbench. The log of ``model/core.sp`` showed "Syntax error parsing breakpoint
specification" for ``stop when time > $&first + 2 * $&frame - 200n``: the stop was dropped, the transient ran to
its end before the search began, every ``alter`` of the step came too late, and the bisection walked to the top
of its window (199.9 mV) with ``dec_h`` low in every frame. The stop time is now computed into a vector first.
The offset then reads -0.35 mV at typical.

**Run folder given as a relative path.** ``vvp`` runs in the record's folder, so a relative image path that the
record script passed could not be opened. The model testbench runner resolves its folder first.

**Noise figure read from the wrong name.** The first hit-probability record stopped at tt with "no single
noise_pe", because the pattern ``noise_pe=`` also matched ``shaper_noise_pe=`` in the noise testbench's line.
The record script now takes the name only after a space, comma or colon.

**Hit probability window off the threshold.** The first record swept 0.27 to 0.33 pe at every corner and stopped
at ff_hot, where the model trips at 0.259 pe, with "the hit probability does not span the threshold". The
window is now centred on each corner's noiseless trip, found by bisection first.

**Equivalent poles.** The pole-zero network drives the first Sallen-Key stage through its own 97 kOhm, so
Cpz, C1 and C2 of that stage form one network with three poles and one zero. The model's pole-zero section and
first biquad represent it together, and the fit places the poles where the pulse is best matched rather than at
the component values. At typical the pole-zero pole and the last stage's pole both land at 226 ns, and at
ss_cold the first biquad's Q comes out at 0.36 with its frequency at 9.7 Mrad/s. The fitted shaper pulse stays
within 0.16% to 0.24% RMS of the transistor pulse at every corner, and that residual is the figure to watch:
the extraction stops above 1%.

**Threshold error over the programmed range.** The model's threshold record shows the error growing with the
programmed value, from -0.010 to -0.012 pe at typical, from +0.004 to +0.090 pe at ss_cold and from -0.020 to
-0.116 pe at ff_hot between 0.1 and 1.0 pe. The cause is the gain spread of about 10% over the corners
(181.9, 200.1 and 221.4 mV/pe at the hold, held peak record), which the fixed VTH scale does not follow. At the
0.3 pe that the specification binds, the model gives -0.010, +0.023 and -0.041 pe. Above 0.65 pe at ff_hot and at
1.0 pe at ss_cold the error passes 0.08 pe; the datasheet says so.

**Planted gain fault.** The fault ``narrow_gain_resistor`` draws the last stage's feedback resistor 2 um wide.
Run on a copy at typical, the model testbench extracted a last_gain of 4.62 instead of 8.35 and still agreed
with the transistors within 0.45%, because the model follows the circuit. The frames testbench on the same copy
missed the 0.45 pe frame (``wrong_decisions = 1``), so the fault is aimed at ``function_typical``.

Sequencer around the model
--------------------------

**SYNC exactly 3 us after the last one.** The logic testbench found that a SYNC 3.000 us after the previous
one started no frame at any phase, and that the first one taken came 3.010 us to 3.025 us after it. Cycle 0 of
the next frame falls on the edge that also ends the re-arm count, and ``frame_start`` still saw ``running``
high there, so the synchronised rise, one cycle long, was lost. The frame table re-arms at cycle 120, so a SYNC
seen at cycle 120 must be taken. ``armed`` now includes the edge at which the count reaches 120. The testbench's
first check of the re-arm held a SYNC 2.99 us after the last one to be ignored, which depends on its phase
against CLK once cycle 120 is taken. It was replaced by the two sides of the frame table's boundary: a SYNC seen
at cycle 119 is ignored and a SYNC 3 us after the last one is taken, each at three phases. Run against the old
sequencer, the new cases give 6 failures.

**Sequencer power.** The flow's own power report uses OpenSTA's default activity, 0.1 transitions a clock
period on every input, and gave 166 uW at typical. Most inputs are static, and SYNC moves once in 160 cycles. The
flow testbench now also runs the routed netlist in Icarus for ten 4 us frames at DELAY 32 and reads that
activity into OpenROAD: 90.5 uW at typical, 70% of it in the registers' clock pins. With the 1.919 mW that the
transistors draw at typical in the ``power`` testbench, the channel comes to an estimated 2.010 mW, 10 uW over
the 2 mW of the specification. The row ``power`` is judged on the transistors, as the specification states, and is
met. The total with the sequencer stands in ``signoff/pending`` under ``power_with_sequencer``. An operating
point at typical of the model's chain deck, run by hand with a supply source of its own for each block (a copy
that is not kept), gives the bias cell 90 uA, the CSA 138 uA, the shaper with its three opamps and the VBL buffer
311 uA and the core 41 uA; the probe buffer and the level shifters draw no static current. The shaper is 81 uA above the 230 uA of the first budget, which is where
the 10 uW would come from. No reduction was tried in this round, because every row would have to be run again.

**Charge threshold mode.** The sequencer registers QMODE and QCODE at cycle 0 with DELAY, and between frames its
mode register follows QMODE through a two-register synchroniser, so ``q_on`` turns the integrator on one edge after
the re-arm, or three edges after the pin moves while the sequencer is idle. That mode register, the QCODE register
and the peak register share the first clock gate, whose enable is now cycle 0 or an idle mode change.
``bot_ground``, ``q_reset`` and the six ``q_bit`` registers share the phase gate, and the bit window has cycle
wires of its own (``at_bits_on``, ``at_bits_off``), which fire only in QTH mode. ``bot_ground`` is high exactly
when ``th_sel`` and ``q_on`` are both low. When the mode changes it moves with the mode register, at cycle 0 or at
the idle follow, so the AZ bottom plate is never grounded while the integrator drives it. The sequencer test
(``make test-rtl``) passes 613 checks, and the logic testbench (``signoff sim signoff/knitag.toml logic``) decides
336 frames with 6,779 checks, 0 failed and 0 unknown outputs.

To see that the new checks can fail, these slips were run on scratch copies, which are not kept. The counts are
failed checks in the sequencer test and in the logic testbench:

.. list-table::
   :header-rows: 1

   * - slip
     - sequencer test
     - logic testbench
   * - bit window one cycle late (cycles 3 to 19)
     - 40
     - 214
   * - ``q_bit`` loaded from the QCODE pin at cycle 2
     - 1
     - 3
   * - QTH peak hold at ``max(DELAY, 18)``
     - 30
     - 28
   * - mode register following QMODE while a frame runs
     - 11
     - not run
   * - ``q_on`` taken from the QMODE pin as well as the register
     - 11
     - not run
   * - ``bot_ground`` not moved at the idle follow
     - 7
     - not run
   * - ``bot_ground`` held high in both modes
     - not run
     - 159
   * - the model's comparator deciding on its offset unless ``th_sel`` is high (a preamplifier enabled by
       ``th_sel``)
     - not run
     - 73

The planted fault ``hit_on_strobe_edge``, rebased onto the new phase block, gives 315 failed checks in the logic
testbench on a patched copy of the repository. The routed netlist of the flow run below, simulated in Icarus with
the kit's functional cell models in place of the RTL, passes the sequencer test (613 checks) and the logic
testbench (6,779 checks, 0 unknown outputs) unchanged.

The SPICE wrapper was tried in a scratch deck, not kept, that holds only the ``sequencer`` subcircuit with ideal
logic sources at tt (DELAY 10, QCODE 50, QMODE raised during a VTH frame). In the operating point AZ_TRACK,
PK_TRACK, BOT_GROUND and Q_RESET sit at DVDD and every other output at 0 V. The VTH frame moved TH_SEL and
BOT_GROUND at cycle 1, PK_TRACK at cycle 10 and both back at cycle 15. Q_ON rose one cycle after the re-arm,
225 ns before the next cycle 0, and the QTH frame that followed opened Q_RESET at cycle 1, raised Q_BIT1, Q_BIT4
and Q_BIT5 together from cycle 2 to 18, held the peak at cycle 19 and closed Q_RESET at cycle 25.

A frame in QTH mode decides with ``th_sel`` low, so the last slip fails at every strobe whose peak lies more than
2 mV away from the AZ top plate on the side that the latch's offset does not give. The logic testbench checks
that decision at every strobe, together with the step on the AZ top plate, which must equal alpha N I_unit T / C_q
with T = 16 cycles.

**Step lines read as frames.** The first QTH runs of the model tests stopped with "1 model frame lines could not
be read". ``model/frames_tb.sv`` printed the AZ step of each QTH frame on a line that began with ``frame``, and
the model testbench runner counts every such line as a frame. The step lines now begin with ``step``.

**Charge threshold parameters not extracted.** The model's charge step reads ``q_unit_a`` and ``q_cap_f``, which
``model/extract.py`` does not write until the ``qth_dac`` cell has a block simulation. The files under
``model/params`` carry the design values (21.2 nA and 2.0 pF) under a comment that says so. A parameter file
without the pair still runs VTH frames, which keeps the ``model`` testbench running on what ``model/extract.py``
writes today, and the first charge step then stops the run. One of the two alone stops it at once. With the
same design values at every corner, a bisection of 12 frames in ``model/frames_tb.sv`` (``+qcode=N
+bisect_steps=12``, after the tester procedure) trips at 0.091, 0.291 and 0.990 pe at codes 5, 15 and 50 at tt,
at 0.103, 0.321 and 1.084 pe at ss_cold and at 0.081, 0.263 and 0.897 pe at ff_hot. The spread follows the gain,
because C_q does not move with the cap_cmim corner here as Cf does, so these figures say nothing about the
circuit until the pair is extracted at each corner.

Pile-up at the shortest SYNC period
-----------------------------------

**Frames 3 us apart.** A scratch copy of the frames testbench with SYNC every 3 us and the frames 5, 0.36, 5,
0.25, 20, 0.36, 5 and 0.33 pe read 3 wrong decisions at ss_cold (extracted core, nominal sample): the 0.36 pe
frame after 5 pe, the 0.36 pe frame after 20 pe and the 0.33 pe frame after 5 pe read no hit. The run was
``signoff sim`` at ss_cold with ``--samples 0`` on a scratch configuration that lists the same cells and the
extracted core as ``signoff/knitag.toml``, and the deck is not kept. Its held values:

.. list-table::
   :header-rows: 1

   * - Frame
     - Held baseline
     - Held amplitude
     - Peak less baseline plus threshold
   * - 0.36 pe after 5 pe
     - 1.0796 V
     - 58.8 mV
     - -1.6 mV
   * - 0.25 pe after 5 pe
     - 1.0796 V
     - 38.9 mV
     - -21.5 mV
   * - 0.36 pe after 20 pe
     - 1.1015 V
     - 37.1 mV
     - -23.3 mV
   * - 0.33 pe after 5 pe
     - 1.0796 V
     - 53.3 mV
     - -7.0 mV

A 5 pe frame held 1.0735 V as its baseline and 908.3 mV of amplitude, so the gain was 181.7 mV/pe and the
threshold step on the AZ plate, 60.5 mV, was 0.333 pe. A 0.36 pe frame should read 65.4 mV, so it read 0.036 pe
low after 5 pe and 0.156 pe low after 20 pe. Note that a 0.33 pe frame sits at the threshold itself at ss_cold
even when settled, because the threshold is 0.03 pe high there before mismatch, so it cannot show a pile-up.

**Where the tail is.** A second scratch run at ss_cold (same set-up) injected single 5, 20 and 100 pe pulses
8 us apart and saved the CSA input and clamp node (IN), the CSA output, the pole-zero node, SK1, SK2, SH and
VBL. Each value below is the node's departure from its level 30 ns before the pulse, at the next frame's
baseline hold (cycle 0, 48 ns after the next SYNC edge) for a 3 us and a 3.75 us period.

.. list-table::
   :header-rows: 1

   * - Node
     - 5 pe, 3.05 us
     - 20 pe, 3.05 us
     - 5 pe, 3.80 us
     - 20 pe, 3.80 us
   * - IN
     - 0.004 mV
     - 0.015 mV
     - 0.003 mV
     - 0.014 mV
   * - CSA output
     - 65 mV
     - 251 mV
     - 36 mV
     - 164 mV
   * - pole-zero node
     - 0.20 mV
     - 0.80 mV
     - 0.004 mV
     - 0.009 mV
   * - SK1
     - 0.31 mV
     - 1.25 mV
     - 0.008 mV
     - 0.029 mV
   * - SK2
     - 0.67 mV
     - 2.60 mV
     - 0.022 mV
     - 0.097 mV
   * - SH
     - 7.95 mV
     - 30.3 mV
     - 0.35 mV
     - 1.65 mV
   * - VBL
     - under 0.001 mV
     - 0.001 mV
     - under 0.001 mV
     - under 0.001 mV

The tail that moves the threshold is the shaper's own pulse response. It grows along the chain from the
pole-zero node to SH, and at SH it falls by a factor of 2 to 3.5 every 0.25 us between 3 us and 3.75 us, which is
the filter's response at ss_cold, where the wcs rppd and cap_cmim make every pole 21% slower. The other causes
were ruled out as follows:

- Pole-zero mismatch of the loaded CSA. The CSA output still carries its 1.8 us decay (65 mV at 3.05 us after
  5 pe), but the pole-zero node falls 50-fold between 3.05 us and 3.80 us, far faster than that decay. The slow
  residual that a mismatch leaves stays under 0.005 mV at the pole-zero node from 5 us to 8 us after the
  pulse, and under 0.07 mV at SH.
- Clamp recovery. IN is back within 1 mV of its level 0.15 us after 5 pe, 0.52 us after 20 pe and 1.08 us after
  100 pe, and the pole-zero node carries the same tail per pe after 5 and 20 pe at 3.05 us (0.040 mV/pe).
- Undershoot of the complex poles. SH crosses its baseline about 4.0 us after the pulse and dips by 0.06 mV
  after 5 pe and 0.42 mV after 20 pe (4.25 us). At the next peak hold of a 3.75 us period it is 0.002 mV after
  5 pe and -0.22 mV after 20 pe, which adds 0.001 pe.
- VBL. It moves under 0.001 mV at both holds.

At SH the tail per pe after 20 pe equals that after 5 pe within 5% at 3.05 us (1.52 against 1.59 mV/pe), and
is 17% larger at 3.80 us (0.083 against 0.071 mV/pe). The extra part appears between SK2 and SH, because the
last stage saturates at 3.04 V from 1.0 us to 1.6 us after a 20 pe pulse and its pulse ends later. In this run
the clamp does not carry the tail, so the larger tail per pe after 20 pe that the review's finding Q3 reported
is not reproduced here. Mending the tail in the shaper would mean faster poles and a new fit of the whole
filter at every corner, so the sequencer re-arms later instead.

**Threshold shift against the SYNC period.** The threshold shift of a small frame is the tail at its baseline
hold less the tail at its peak hold, 0.95 us later, over the gain. From the single pulses above, by
superposition (ss_cold, extracted core):

.. list-table::
   :header-rows: 1

   * - SYNC period
     - After 5 pe
     - After 20 pe
     - After 100 pe
   * - 3.00 us (cycle 120)
     - 0.044 pe
     - 0.166 pe
     - 0.328 pe
   * - 3.25 us (cycle 130)
     - 0.021 pe
     - 0.084 pe
     - 0.174 pe
   * - 3.50 us (cycle 140)
     - 0.008 pe
     - 0.036 pe
     - 0.088 pe
   * - 3.75 us (cycle 150)
     - 0.002 pe
     - 0.010 pe
     - 0.037 pe
   * - 3.90 us (cycle 156)
     - 0.000 pe
     - 0.003 pe
     - 0.019 pe

The sequencer now re-arms at cycle 150, for a shortest period of 3.75 us. It is the shortest cycle in steps of 10
at which the shift after 5 pe stays inside the 0.003 pe line of the threshold budget, and the shift after 20 pe
(0.010 pe) keeps the worst threshold error at ss_cold (+0.037 pe over 16 samples in the ``threshold`` testbench of
the sign-off run) inside 0.08 pe. Cycle 140 would leave 0.036 pe after 20 pe, more than the 0.035 pe by which a
settled 0.36 pe frame clears the threshold at ss_cold (``pileup`` testbench below). Cycle 150 also stays below
157, 160 cycles less the three of synchronisation, so SYNC at the specification's 4 us period is taken at any
phase against CLK.

**Pile-up testbench.** The ``pileup`` testbench runs the channel with the sequencer in d_cosim and SYNC exactly
3.75 us apart: the 2 pe tester frame, an empty frame, settled frames of 0.36 and 0.45 pe, then 5 pe, 0.36 pe,
5 pe, 0.25 pe, 20 pe, 0.36 pe, 20 pe, 0.25 pe, 100 pe and 0.45 pe. The frame just above the threshold is
0.36 pe and not 0.33 pe, because at ss_cold the settled threshold is itself 0.333 pe. The frame after 100 pe is
0.45 pe, because at ss_cold the shift after 100 pe (0.037 pe) is larger than the 0.035 pe by which a settled
0.36 pe frame clears the threshold there, so a 0.36 pe frame right after 100 pe would read no hit. The
specification asks for the threshold to hold after 5 and 20 pe only, and the shift after 100 pe is stated in
the datasheet. The testbench judges all 13 frames and measures each shift with
``benches/measure/threshold_shift.control`` against the settled frame of the same charge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong decisions
     - Shift after 5 pe
     - Shift after 20 pe
     - Shift after 100 pe
     - Run time
   * - tt
     - 0
     - +0.0008 pe
     - +0.0032 pe
     - +0.0053 pe
     - 290 s
   * - ss_cold
     - 0
     - -0.0019 pe
     - -0.0101 pe
     - -0.0370 pe
     - 451 s
   * - ff_hot
     - 0
     - +0.0001 pe
     - +0.0004 pe
     - +0.0016 pe
     - 305 s

The runs were ``signoff sim signoff/knitag.toml pileup --corner tt --samples 0`` and the same at ss_cold and
ff_hot, on the extracted core, with the sequencer's clock gates below. The same runs before the clock gates gave
the same figures to all printed digits in 301 s, 433 s and 313 s. The ss_cold figures agree with the superposition of the single pulses above to
0.0003 pe. At ss_cold the settled 0.36 pe frame cleared the threshold by 6.3 mV and the one after 20 pe by
4.5 mV, and the 0.25 pe frames stayed 14.0 mV and 15.4 mV below it.

**Sequencer power with the longer count.** With the re-arm at cycle 150 the counter runs 150 of the 160 cycles
of a 4 us frame, and the flow testbench read 95.9 uW at typical on its frame workload, against 90.5 uW with the
re-arm at cycle 120 (``make flow``). 70% of it was in the registers, most of it at their clock pins. The DELAY
register (six flip-flops) moves only at cycle 0, and the five phase registers only at cycles 1, D, D + 2,
D + 4, D + 5 and D + 6 and in test mode, so each group now takes its clock through the kit's latch clock gate,
sg13g2_lgcp_1. The platform lists that cell among its DONT_USE_CELLS, so the flow never maps to it on its own,
but the platform's clock-gate map turns an OPENROAD_CLKGATE instance into it when OPENROAD_CLKGATE is defined,
and ``flow/config.mk`` now defines it. The routed netlist keeps both gates. The power on the same workload is
81.9 uW, 14.0 uW less, the cell area 4487 um2 against 4347 um2, and the worst slacks 8.468 ns (setup) and
0.345 ns (hold) at the slow corner and 9.224 ns and 0.117 ns at the fast corner, with no violation. The
counter and the re-arm flag keep the free clock, because a gate would save only their 10 idle cycles a frame and
cost a latch of its own. The gate-level run of the routed netlist shows every phase edge at its frame-table
cycle (DELAY 32) and HIT changing at cycle D + 4.

Static power
------------

The transistors drew 1.919 mW at tt in the ``power`` testbench, and with the sequencer the channel came to an
estimated 2.010 mW. The static current is now cut in three places, and the ``power`` testbench reads 1.585 mW
at tt (AVDD 480.1 uA, schematic with the extracted core):

- The CSA tail is 40 uA instead of 100 uA, and the folding sinks carry 30 uA instead of 60 uA, so the PMOS loads
  keep their 10 uA. The sinks keep 0.24 V of degeneration.
- The bias lines of the three shaper opamps only set a mirror gate, so they now carry 2.5 uA (Sallen-Key stages)
  and 5 uA (last stage) instead of 10 and 20 uA. The opamp's own PMOS reference runs at 1.04 times that line
  instead of half of it, from a reference diode half as wide, so the tail and output stage of every opamp draw
  what they drew before (31.8 and 15.9 uA in a Sallen-Key opamp).
- Rp is 2% lower and RF is retrimmed (see below). The opamp tails, the Miller capacitors, the VBL buffer and the
  core are unchanged.

The block currents come from an operating point at tt of the channel with a supply source of its own for each
block, a scratch deck that is not kept, on the schematic netlists with the extracted core:

.. list-table::
   :header-rows: 1

   * - Block
     - Before (uA)
     - After (uA)
   * - bias cell
     - 89.9
     - 60.1
   * - csa
     - 138.2
     - 79.3
   * - first Sallen-Key opamp
     - 53.0
     - 50.4
   * - second Sallen-Key opamp
     - 53.0
     - 50.4
   * - last stage opamp
     - 104.0
     - 96.9
   * - VBL buffer
     - 100.9
     - 100.9
   * - tag_core
     - 40.6
     - 40.6
   * - probe buffer
     - 0.0
     - 0.0
   * - sum
     - 579.6
     - 478.6

The ``power`` testbench, which averages two normal frames, reads 581 uA before and 480.1 uA after. The probe
buffer draws nothing in normal mode: its bias input sits at AVDD with the enable device off, and the
bias cell's probe line passes under 1 pA.

**Where the current buys noise.** The noise testbench was run at tt with one block changed at a time, because
the kit's devices give per-device noise terms that do not add up. The opamps of the Sallen-Key stages and of the
last stage reach the output through the last stage's gain of 9.9, so their input pairs matter, while the CSA's
input pair is a small share next to the VCM reference and the resistors:

.. list-table::
   :header-rows: 1

   * - Change (noise testbench, tt)
     - Noise (pe)
   * - none (first cut)
     - 0.00704
   * - CSA tail 50 uA
     - 0.00716
   * - CSA tail 20 uA
     - 0.00757
   * - Sallen-Key opamp bias lines halved (all currents of both opamps halved)
     - 0.00748
   * - CSA tail 40 uA
     - 0.00720
   * - CSA tail 40 uA, Sallen-Key opamp tails and Miller capacitors halved
     - 0.00772
   * - CSA tail 40 uA, last stage opamp tail and Miller capacitor halved
     - 0.00782
   * - CSA tail 40 uA, all three opamp tails and Miller capacitors halved
     - 0.00835

The current was therefore taken from the CSA tail and from the bias lines, which carry no signal, and the opamp
tails were left alone.

**Sallen-Key opamps on half their bias line.** With IB_SK1 and IB_SK2 at 5 uA and the opamp unchanged, every
current of both opamps halved. The linearity testbench read an INL of 0.30% at tt against 0.02% before, and the
gain rose by 2% (``signoff sim signoff/knitag.toml inl --corner tt --samples 0``, schematic). The noise rose to
0.00748 pe at the same time, so this step was dropped on noise and its inner nodes were not examined.

**Opamp reference set equal to the bias line.** With the reference NMOS as wide as the IBIAS diode, the operating
point gave 2.80 uA in the reference at 2.56 uA of bias line, and so 33.5 uA in the tail instead of 31.8 uA. The
reference's drain sits at 2.38 V and the diode's at 0.67 V, and the 2 um devices show that difference. The
reference is now 9.5 um wide, which gives 2.66 uA and the tail's former 31.8 uA.

**CSA tail at 30 uA.** The first cut put the CSA tail at 30 uA. The rows that were run met their limits, except the
VBL movement, which signoff left unjudged (see below), but the shaper's tail at ss_cold grew. In a scratch copy of the linearity deck with single 5 pe and 20 pe
pulses, SH sat 1.02 mV above its baseline 3.75 us after 5 pe against 0.43 mV before, and 3.41 mV after 20 pe
against 2.21 mV. The inner nodes at ss_cold showed the cause. The CSA output reached 211 mV 50 ns after a 5 pe
pulse against 318 mV, its peak was 378 mV against 399 mV, and its loaded decay was 1.822 us against 1.808 us. The
pole-zero node carried 0.33 mV at 3 us against 0.23 mV. The weaker input pair slows the CSA's rise, which acts as
one more real pole ahead of the shaper and lengthens every tail. At 3.75 us and ss_cold the tail follows the
CSA current:

.. list-table::
   :header-rows: 1

   * - CSA (ss_cold, Rpz and Rp as fitted)
     - SH after 5 pe (mV)
     - SH after 20 pe (mV)
   * - 100 uA tail (first fit)
     - 0.43
     - 2.21
   * - 30 uA tail
     - 1.02
     - 3.41
   * - 40 uA tail
     - 0.77
     - 2.88
   * - 40 uA tail, 15 uA in the output branch
     - 0.79
     - 2.50
   * - 50 uA tail
     - 0.66
     - 2.71
   * - 60 uA tail
     - 0.58
     - 2.55
   * - 100 uA tail, opamp tails and Miller capacitors halved
     - 0.74
     - 2.76

RF lay between 520 and 535 kOhm in these runs, which moves the figures by up to 3%. The 5 pe tail follows the
pair's transconductance, and the 20 pe tail also the current of the output branch. The last row shows that
halving the opamp currents moves the pole placement as much, although the Miller capacitors were scaled with
them.

**Pole-zero moved for the slower CSA.** Raising Rpz by 0.8% to the new loaded decay brought SH at 3.75 us down to
-0.08 and 0.13 mV at ss_cold, but left a slow undershoot with the CSA's decay, -0.71 mV at 4 us. Rpz raised by
0.3% with the 40 uA tail gave 0.37 and 1.72 mV at 3.75 us at ss_cold, but the linearity testbench then read a
tail of 0.038% at tt and 0.033% at ss_cold (limit 0.05%), and SH at 3.75 us at tt went to -0.47 mV against -0.17
mV. Rpz is back at its fitted value. The added real pole is offset instead by a 2% shorter pole-zero pole (Rp
from 111.7 to 109.5 kOhm), with RF retrimmed for the gain. A 5% step in Rp overshot to -0.12 and -0.18 mV at
3.75 us at ss_cold and -0.29 and -1.03 mV at tt, and 1.5% left 0.47 mV after 5 pe at ss_cold.

**Pile-up at 3.75 us.** The tail was compared before and after the change in scratch copies of the linearity
deck at ss_cold and tt (schematic with the extracted core, first fit against the committed design). The figure is
SH above its baseline after a single 5 pe or 20 pe pulse, and the last column is the difference between the next
frame's baseline sample (3.73 us) and its peak hold (4.75 us), which is what moves the next threshold:

.. list-table::
   :header-rows: 1

   * - Corner, pulse, version
     - 3.0 us (mV)
     - 3.5 us (mV)
     - 3.75 us (mV)
     - 4.0 us (mV)
     - 3.73 us less 4.75 us (mV)
   * - ss_cold, 5 pe, before
     - 9.00
     - 1.68
     - 0.43
     - -0.03
     - 0.53
   * - ss_cold, 5 pe, after
     - 8.70
     - 1.64
     - 0.39
     - -0.08
     - 0.54
   * - ss_cold, 20 pe, before
     - 34.13
     - 7.35
     - 2.21
     - 0.09
     - 2.71
   * - ss_cold, 20 pe, after
     - 29.49
     - 6.20
     - 1.58
     - -0.26
     - 2.16
   * - tt, 5 pe, before
     - 1.08
     - -0.26
     - -0.17
     - -0.07
     - -0.20
   * - tt, 5 pe, after
     - 1.33
     - -0.29
     - -0.23
     - -0.14
     - -0.20
   * - tt, 20 pe, before
     - 5.04
     - -0.92
     - -0.72
     - -0.34
     - -0.78
   * - tt, 20 pe, after
     - 4.70
     - -1.05
     - -0.84
     - -0.49
     - -0.74

At ss_cold the tail at 3.75 us is lower than before after both pulses. At tt the undershoot at 3.75 us is 0.06 mV
and 0.12 mV deeper (0.0003 and 0.0006 pe), while the difference that reaches the next threshold is unchanged.

**VBL movement below the unit check.** With the 30 uA CSA tail, the frames testbench read a VBL movement of
0.027 mV at tt and ss_cold, and signoff took a figure under one thirtieth of its 1 mV limit for a misprinted unit
and left the row unjudged. The slower CSA output moves VBL less. The figure is in mV, so the frames testbench now
lists ``vbl_move_mv`` under ``as_printed``, and its last stage gain is 9.9, the real 1 + RF/RG after the retrim.

**Power-up stopped at the opamps' wake-up.** The ``power_up`` testbench at tt with DVDD first stopped with
"timestep too small" at 31.2 us, after the supplies were up, while the first cut ran through. A copy of that run
with the shaper's inner nodes saved showed the Sallen-Key opamps leaving their dead state one after the other as
VBL rose through 0.24 V. The first opamp's second-stage gate fell from 0.88 to 0.13 V and its output slewed from
0.02 to 0.54 V between 30.8 and 31.3 us, the second followed at 31.7 us, and SH swung to 1.9 V and back by 32.7
us. Nothing oscillated, and the same copy ran through with a largest step of 20, 50 or 70 ns. The first cut
goes through the same wake-up at the same time (SH at 2.03 V at 32.3 us) and came through it with steps down to
1.1 ns. Running the pacing source to 60 us did not help. The saved time points of both versions show 100 ns steps
within the first 30 us as well, so the pacing breakpoints do not hold the step down as the testbench's comment
says. The testbench now takes a largest step of 50 ns, and both supply orders at tt then take 153 s against 143 s
for the first cut with 100 ns. Both orders also run through at ss_cold and ff_hot with 0 wrong decisions
(``signoff sim signoff/knitag.toml power_up --corner ss_cold --samples 0`` and the same at ff_hot, schematic with
the extracted core).

**Rows after the cut.** Every row below was run with ``signoff sim signoff/knitag.toml BENCH --corner CORNER
--samples 0`` (the crossings with ``benches/crossings.toml``), on the schematic with the extracted core and the
nominal sample, except the threshold samples, which used ``--samples 3``. Every row is met.

.. list-table::
   :header-rows: 1

   * - Row (testbench)
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_wcs
     - ss_cold_3v6
   * - wrong decisions (frames)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - shaper baseline, V (frames)
     - 1.004
     - 1.073
     - 0.930
     - 0.930
     - 1.073
   * - VBL movement, mV (frames)
     - 0.051
     - 0.045
     - 0.063
     - 0.042
     - 0.043
   * - the same at SH, mV (frames)
     - 0.45
     - 0.40
     - 0.56
     - 0.38
     - 0.38
   * - threshold error, nominal sample, pe (threshold)
     - -0.010
     - +0.021
     - -0.037
     -
     -
   * - threshold error, samples 1 to 3, pe (threshold)
     -
     - +0.018 to +0.032
     - -0.038 to -0.029
     -
     -
   * - INL, % (inl)
     - 0.023
     - 0.018
     - 0.057
     - 0.038
     - 0.028
   * - tail 4 us after 5 pe, % (inl)
     - 0.013
     - 0.013
     - 0.008
     - 0.018
     - 0.010
   * - gain at the hold, mV/pe (inl)
     - 199.6
     - 183.2
     - 219.1
     - 182.1
     - 183.4
   * - droop at 5 pe and 85 C, mV (droop)
     - 0.90
     - 0.76
     - 1.10
     -
     -
   * - probe peak error, % (probe)
     - 0.017
     - 0.026
     - 0.010
     -
     -
   * - probe time error, ns (probe)
     - 12.5
     - 10.5
     - 8.7
     -
     -
   * - peak hold against the shaper peak, ns (probe)
     - -0.48
     - -0.84
     - -0.36
     -
     -
   * - power, mW (power)
     - 1.585
     -
     -
     -
     -
   * - noise, pe (noise)
     - 0.0073
     - 0.0070
     - 0.0077
     - 0.0083
     - 0.0070
   * - lowest phase margin, degrees (stability)
     - 70.9
     - 71.9
     - 69.9
     - 72.2
     - 71.9
   * - lowest gain margin, dB (stability)
     - 15.7
     - 13.8
     - 17.4
     - 16.4
     - 13.6
   * - wrong decisions after 20, 50 and 100 pe (overload)
     - 0
     - 0
     - 0
     -
     -
   * - wrong decisions after power-up, both supply orders (power_up)
     - 0
     - 0
     - 0
     -
     -
   * - model against transistors at 1 and 5 pe, % (model)
     - 0.09, 0.07
     - 0.08, 0.21
     - 0.06, 0.17
     -
     -

The nominal threshold error of the first cut, run the same way from a copy of the repository before the change,
was -0.009, +0.023 and -0.040 pe at tt, ss_cold and ff_hot. The planted fault ``narrow_gain_resistor``, whose
patch now carries the new RF line, still makes the frames testbench miss one frame at tt (a patched copy of the
repository). The model extraction now gives a CSA rise time of
62 ns at tt and 54 ns at ss_cold, against 30 and 26 ns before, and the parameter files under ``model/params`` are
those of these runs.

**Power cut and VBL buffer together.** The power cut and the flipped-follower VBL buffer were designed side by
side and merged afterwards. The sign-off run of the merged channel (``signoff run signoff/knitag.toml``, extracted
core, 2026-12-24) reads 1.568 mW at tt in ``power`` (AVDD 474.8 uA), because the new buffer draws 5 uA less,
and every row of the table above stays met at every corner. The parameter files under ``model/params`` were
replaced by those of that run's ``model`` testbench, which is what ``make model-params`` keeps, and the model
records and plots of the datasheet were run again on them.

Charge threshold DAC
--------------------

``qth_dac`` takes a 1 uA copy of IREF from the bias cell's IB_Q output into a cascoded NMOS diode of 47 unit
devices, and mirrors it into 63 unit devices of 1 um by 40 um, grouped as bits of 1 to 32 units, each bit with its
own cascode and a pair of 0.3 um by 0.45 um switches to the summing node or the dump node. The integrator is a
two-stage Miller amplifier with C_q = 2 pF of cap_cmim, and a second amplifier of the same kind holds the dump
node at VREF. Both amplifiers and the mirror are off when QON is low. The unit is set by the width of the 47 diode
devices (46.24 um in all), trimmed once at tt on the ``qth_dac`` testbench to 4.2328 mV at C_q = 2 pF, which is
0.02 pe with 200.0 mV/pe and alpha = 0.945.

The copy comes from a branch of its own in the bias cell, so that no existing output changes: an NMOS of 12 um by
96 um beside MN0 (a tenth of its density, 1 uA), a PMOS diode and its copy of 10 um by 40 um each, with cascodes
at the densities of MN1C and MP0C. MN0 and MN1 grew from 5 um by 4 um to 40 um by 32 um at the same ratio, which
moves every existing output by -0.02% at tt (scratch operating point against the previous bias cell, outputs at
1.0 V). By hand the chain from MN0 to the 47 diode devices gives 0.26% at one sigma and the 50 units of code 50
0.17%. The eight mismatch samples at each corner read 0.23% to 0.25% for the whole unit, 0.75% at 3 sigma.

**Cascode in triode.** The first operating point (scratch run at tt, schematic) put the mirror's cascode node NQ
at 0.698 V, 2 mV below NGQ, so the cascode of the diode sat in triode. The rhigh between VCQ and NGQ, 0.5 um by
60 um with four bends, reads 965 kOhm and not the 190 kOhm expected, because the kit's resistor repeats the
length l in each of its b + 1 segments. It is now 15.5 um long (260 kOhm), which puts NQ and every NU at 0.32 V
at tt.

**Dump buffer ringing.** At the start of the bit window the dump node fell 20 mV, rose 90 mV above VREF and rang
for 75 ns (``signoff sim signoff/knitag.toml qth_dac --corner tt --samples 0``, schematic). Tian's method on the
dump loop in a scratch run gave 40 degrees of phase margin and 5 to 6 dB of gain margin at tt. The phase fell
without a change in slope, the sign of a zero in the right half-plane: the nulling resistor, rhigh 0.5 um by
4 um, reads 13 kOhm against 1/gm of 43 kOhm for the second stage. It is now 30 um long (97 kOhm), and the second
stage is 1.5 um by 1 um, which takes its gate capacitance off the first stage's output. The dump loop then has 75
to 126 degrees and 13.9 to 23.6 dB over tt, ss_cold and ff_hot.

**Slow settling at ss_cold.** With the integrator's second stage at 16 um by 4 um, 75 ns after the window the
output was still 0.44 mV (0.18% of code 63) above its final value at ss_cold, with the summing node 0.42 mV above
VREF. The 200 fF gate of that device on the first stage's output and a 31 kOhm nulling resistor made a pole and
a zero near the 16 MHz crossing, and the tail of that pair was the slow part. The second stage is now 4 um by 1 um,
with 20 kOhm of rppd. The loop then has 70 to 88 degrees and at least 31 dB of gain margin at the three corners,
and the step stays within 0.058 mV of its strobe value from 75 ns after the window at ss_cold (0.009 mV at tt).

**No noise data.** The noise analysis after the transient stopped with "no data saved for Noise analysis",
because the ``save`` list of the transient left it nothing to write, and before that with "Too many iterations
without convergence", because its input source had no AC value. The testbench now runs ``delete all`` and gives
the supply source an AC magnitude of 1 before the noise analysis.

**Charge lost at the steering edges.** With 1 um by 0.5 um switches the codes 5 and 15 read 4.1% and 2.4% low
against the unit from code 63 at tt. A scratch run with a 0 V source in series with each switch to the summing
node showed that bit 0 delivers 7.98 fC at code 5 and 7.72 fC at code 63, against 8.30 fC from its steady
20.76 nA over 400 ns, and bit 5 about 0.7 fC less than its steady charge. The loss is nearly the same for every
bit, so it is the switches' channel charge splitting unevenly between the two edges, and it grows with the code,
because the summing node dips about 30 mV at the start of a full-scale window and kicks up 17 mV at its end.
Separating every unit into a device of its own changed nothing (so the fingers' model effects are not the cause),
nor did a 30% smaller Miller capacitor (so the ramp's 9 mV tracking error is not either). Minimum switches
(0.3 um by 0.45 um) cut the error of code 15 to -0.84% at tt, which is -0.53 mV or -0.0025 pe. The
remaining error is left as it is, and ``linearity_pct`` reports it.

**Unit trim.** Narrowing the 47 diode devices from 47.3 um to 46.04 um in all moved the unit by 3.2% where 2.7%
was expected, because of the narrow-width effect on devices of about 1 um. The final width of 46.24 um gives
-0.04% at tt.

**Operating point with QON low.** The operating point that the testbench ran with QON low, for the current in
VTH mode, failed gmin and source stepping and fell back to a transient operating point. A scratch transient that
started from that state showed VCM at 0.16 V, because the short transient operating point could not charge its
10 pF through 6 MOhm, and both amplifiers then followed that VCM for tens of microseconds. With QON low the
integrator output, the dump node and both second-stage gates had no DC path. Each is now pulled to AVSS by a
small NMOS on QONB, and the testbench lowers QON at the end of its transient and reads the current there
(0.001 uA at tt). A scratch transient that lowers QON for 10 us and raises it again shows the mirror gate within
0.6 mV of its final value 10 us after QON rises and within 0.01 mV after 15 us, and the integrator output at VREF
after 5 us. The amplifiers' input gates move VCM by 1.2 mV when QON falls, which VCM's 67 us low-pass takes about
0.4 ms to remove, so QMODE must settle for that long after it changes.

**Integrator margin with the AZ capacitor as load.** The compensation above was set with the ``qth_dac``
testbench's load, the AZ capacitor after the hold, whose floating top plate leaves about 0.1 pF on AZ_BOT. In
the channel the integrator is in reset from cycle D + 6 to cycle 1 of the next frame, a follower that drives the
whole 2 pF through the output switch while the top plate tracks SH. Once the ``stability`` testbench opened that
loop (ports INT and INTFB, and SUM for the operating point of the integrating state), it read 55.6 degrees at
tt, 62.1 at ss_cold and 49.4 at ff_hot. The operating point at tt (scratch copy of the testbench's three charge
threshold loops) showed the second stage MN5 at 9.2 uA with gm = 79 uS, the input pair at 2.3 uA a side with
gm = 37 uS, and the output switch at 1.2 kOhm through its NMOS, the PMOS being off with INT at 1.0 V. The
output pole gm / C_L therefore sat near 6 MHz, under the 6.7 MHz crossing, where the loop's phase was -124
degrees, while 20.8 kOhm of nulling resistor against 12.6 kOhm of 1/gm put its zero at 37 MHz. Trials at ff_hot
in scratch copies of the stability and ``qth_dac`` testbenches:

- Miller capacitor 26 um square alone: 59.4 degrees, with the crossing down at 4.0 MHz.
- MN5 and MP5 twice as wide (9 uA more): 67.5 degrees, but the worst ratio error of codes 15 and 50 grew
  from 0.91% to 1.14% and the cell drew 30 uW more.
- Nulling resistor 80 um long alone (41.6 kOhm): 66.9 degrees, but in the integrating state the loop gain
  then stayed between 0 and +5 dB from 10 to 30 MHz at ss_cold, and its crossing moved out to 31 MHz.
- Miller capacitor 22 um and nulling resistor 60 um: 64.9 degrees, and the step spread by 0.073% of code 63
  after the window.

The Miller capacitor is now 20 um square (0.6 pF) and the nulling resistor 70 um long (36 kOhm), which puts the
zero near 11 MHz. The three loops then have at least 66.2 degrees and 13.9 dB at tt, ss_cold and ff_hot (table
below). In the integrating state the loop gain stays within 3 dB of unity from 10 to 20 MHz at ss_cold, with the
phase between -66 and -90 degrees, so its crossing moves from 12 to 22 MHz there. The step's spread from 75 ns
after the window grew from at most 0.038% to 0.057% of code 63 and the amplifier's output noise at tt from 390
to 447 uV, while ``qth``, ``frames_qth`` and ``power_qth`` read as before at every corner.

**Operating point of the held AZ top plate.** With the top plate held in the integrating copy, the
``stability`` testbench's operating point was singular and fell back to a transient operating point, which left
the other loops on wrong bias (the VBL loop's crossing was not found). 1 TOhm from every node to ground mended
it on the extracted core but not on the schematic core at ff_hot, where a ``.nodeset`` of the plate, gmin =
1e-10 and more stepping did not help either. With 10 GOhm (``rshunt``, in that testbench only) dynamic gmin
stepping completes on both views at every corner, and the ten loops moved by at most 0.6 degrees.

**Figures.** The table gives the ``qth_dac`` testbench (``signoff sim signoff/knitag.toml qth_dac --corner
CORNER --samples 0``, schematic of ``bias``, ``level_up`` and ``qth_dac``, commit 62849dc) at the nominal sample,
and the range over the eight mismatch samples of ``--samples 8`` where a row says so. The loop margins come from
the ``stability`` testbench of the same commit (``signoff sim signoff/knitag.toml stability``, schematic with the
extracted core). Each loop is opened at its amplifier's output in a copy of the whole channel in QTH mode, with
the bits low: the integrator in reset, a follower onto AZ_BOT while the AZ top plate tracks SH, the integrator
with its reset open and the baseline held (100 MOhm across C_q gives the summing node its operating point), and
the dump buffer, which at code 0 sinks every unit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - unit against its design value, nominal, %
     - +0.03
     - -0.07
     - +0.13
   * - the same, eight mismatch samples, %
     - -0.48 to +0.73
     - -0.59 to +0.66
     - -0.36 to +0.81
   * - step at code 15 and 50, mV
     - 62.97, 211.74
     - 57.25, 192.34
     - 70.01, 235.46
   * - worst ratio error of codes 15 and 50, nominal, %
     - -0.82
     - -0.70
     - -0.90
   * - the same, eight mismatch samples, %
     - -1.81 to -0.22
     - -1.69 to +0.15
     - -1.91 to -0.31
   * - spread of the step from 75 ns after the bits to the strobe, % of code 63
     - 0.028
     - 0.026
     - 0.057
   * - creep from cycle 30 to the strobe, mV
     - 0.003
     - 0.001
     - 0.004
   * - integrator in reset, AZ top plate tracking SH, phase margin and gain margin
     - 75.6 degrees, 36.6 dB
     - 85.5 degrees, 34.1 dB
     - 66.2 degrees, 39.4 dB
   * - integrator integrating at code 0, baseline held, phase margin and gain margin
     - 103.0 degrees, 30.5 dB
     - 102.5 degrees, 28.1 dB
     - 91.6 degrees, 33.8 dB
   * - dump buffer at code 0, phase margin and gain margin
     - 99.1 degrees, 22.0 dB
     - 125.5 degrees, 13.9 dB
     - 75.5 degrees, 23.4 dB
   * - threshold noise added in QTH mode, estimate, pe RMS
     - 0.0022
     - 0.0022
     - 0.0023
   * - AVDD current of the cell and IQ, QTH mode, uA
     - 20.0
     - 20.8
     - 19.3
   * - the same, QON low, uA
     - 0.001
     - 0.001
     - 0.001

The noise estimate is the amplifier's output noise from ``.noise`` with the reset closed, weighted by its change
between cycle 1 and the strobe, plus kT/C of the reset on C_q and the shot noise of the code 63 current over the
16 cycles, in quadrature. The amplifier gives nearly all of it (447 uV at OUT at tt, against 45 uV and 146 uV).
VCM, the integrator's reference, moves less than 2 uV between the baseline sample and the strobe, and up to
0.1 mV for about 50 ns at the end of a full-scale window.

At the six crossings of the corner-crossing configuration (``signoff sim benches/crossings.toml qth_dac --corner
CROSSING --samples 0``, schematic, commit 62849dc) the unit reads -0.15% (ss_cold_3v6) to +0.18% (ff_hot_3v0),
the worst ratio error -0.98% (ff_hot_wcs), the spread after 75 ns at most 0.062% and the creep at most
0.006 mV. The ``stability`` testbench at the same crossings (schematic with the extracted core) reads at least
67.0 degrees (the integrator in reset at ff_hot_3v0) and 13.5 dB (the dump buffer at ss_cold_3v6) over its ten
loops, and at tt and 85 C and at ff and -20 C (``--at temp=85`` and ``--at temp=-20``) at least 71.1 and 68.1
degrees.

Charge threshold in the channel
-------------------------------

In the channel, ``qth_dac`` takes VCM as its reference and drives AZ_BOT through its output switch, and its
bit, reset and mode lines each pass a ``level_up`` from the sequencer. The frame-table phases of the long
testbenches follow the sequencer in both modes, and their tester procedure holds the peak no earlier than cycle
19 in QTH mode. ``qth`` bisects the trip charge after a 5 pe frame as ``threshold`` does, at the code of each
row, over 0.1 pe either side of the programmed charge in six frames (0.003 pe resolution).

**Time reversal in the Icarus shim.** The first runs of ``frames_qth`` and ``power_qth`` at tt stopped at
4.627 us with "time reversal (4.627023e-06->4.626979573e-06) in Icarus Shim VPI", after "XSPICE time is behind
vtime". That is cycle 2 of the first normal frame, where the four bit lines of code 15 switch. A scratch copy of
the ``power_qth`` run at code 0 ran through, and copies with 1 ns edges on the output bridges or with
``irreversible=1`` on the d_cosim model stopped at the same point. The d_cosim model runs Icarus forward when
an analog step is accepted and cannot take that back, so a step that ngspice cut after the bits' output event
left Icarus ahead of it. With the outputs posted 3 ns after their clock edge (``delay=3n`` on the d_cosim
model, 1 ns by default, measured with a scratch deck of the sequencer alone) the run went through, and so did
``frames_qth`` and ``power_qth`` at tt. Every co-simulated phase now comes 2 ns later than before.

**Operating point with the DAC off.** The first ``frames`` run with ``qth_dac`` in the channel failed gmin and
source stepping and hung in the transient operating point. A scratch netlist that pulled the integrator output,
the dump node and both second-stage gates to AVSS in VTH mode converged by dynamic gmin stepping, as before, and
the cell now does so (see the charge threshold DAC above).

**Threshold low by 0.017 pe in QTH mode.** In the first ``qth`` runs (``signoff sim signoff/knitag.toml qth``,
schematic with the extracted core) every code tripped low by about the same charge: -0.017 pe at code 5 at
all three corners, -0.034 to -0.015 pe over four samples at code 15 at tt and -0.012 pe at code 50. A scratch
copy of the tt run at code 5 printed both plates every cycle of a measured frame. Before the baseline hold the
top plate followed SH at 1.0034 V in both modes. Right after the hold it sat 1.6 mV lower in VTH mode, which is
the switches' pedestal, but 5.1 mV lower in QTH mode. The bottom plate was 1.7 mV below its level 10 ns after
the hold and had not come back when the reset opened at cycle 1. In VTH mode M6 holds the bottom plate at AVSS
through the hold, but in QTH mode it hangs on the integrator, which is a follower in reset with tens of
nanoseconds to settle. The AZ switches' edges move the loosely held plate, and what is left at cycle 1 stays
in C_q. The top plate then follows the bottom plate's 22.6 mV step at code 5 by alpha (21.5 mV), so the
threshold is the step less about 3.4 mV. Three changes were tried in scratch netlists. Output switches four
times wider left the top plate 5.1 mV low. A reset switch four times wider left it 5.1 mV low too. A 2.5 pF
cap_cmim from AZ_BOT to AVSS cut it to 2.0 mV low (0.4 mV from VTH mode), but in the ``qth_dac`` testbench the
integrator then lost its virtual ground at code 63: the summing node ended 6 mV below VREF, and the step spread
by 6.8% of full scale after the window. That change was taken out, and the offset stands. It is a fixed
charge of about 0.8 units, so the error is nearly the same at every code and corner.

**Timestep at ff_hot.** ``qth`` at ff_hot and code 50 stopped with "timestep too small" at 29.35 us, at a
strobe edge, with the tolerances of ``threshold`` (reltol=1e-3, trtol=1). A scratch copy with a 5 ns step
limit ran through in 190 s and another with the default trtol in 85 s, 0.005 pe apart. The testbench keeps the
default trtol, because the step limit doubled the run time of a testbench that must fit the sign-off with its
mismatch samples.

**Run time with the DAC in the channel.** In the first whole sign-off run with ``qth_dac`` in the channel, a
``threshold`` sample at tt took 128 s against 53 s in the last sign-off run, at ss_cold 388 s against 88 s, and
``frames`` at tt 442 s against 203 s. The run was stopped. Scratch copies of one ``threshold`` sample at tt,
four at a time, took 139 s as built, 100 s without ``qth_dac``, 93 s without its eight level shifters as well,
and 75 s without the frame-table sources and kit buffers of its lines, against 63 s for the commit before the
mode. The DAC's 110 unit devices were most of its share, so the diode and each bit are now one instance with
m = 47 and m = 2^k. The kit scales the threshold mismatch of a device with m, so a bit keeps the statistics of
its units, while its width mismatch is now drawn once for the bit, which is pessimistic. ``qth_dac`` at tt gives
the same unit (4.2186 mV), ratio error (-0.839%) and settling as before, and the ``threshold`` sample took 121
s.

**Corner crossings.** ``qth_dac`` at the six crossings (``signoff sim benches/crossings.toml qth_dac --corner
CROSSINGS --samples 0``, schematic, after the merge into instances with m) reads the unit -0.22% (ss_cold_3v6)
to +0.18% (ff_hot_3v0) from its design value, the worst ratio error of codes 15 and 50 -1.04% (ff_hot_wcs), the
spread from 75 ns after the bits to the strobe at most 0.049% of code 63 and the creep at most 0.004 mV.
``qth`` at the crossings (the line of ``make crossings`` with ``--at code=5,15,50 --samples 0``, nominal sample,
extracted core) was first stopped after two of the six crossings, to leave the cores to the clean-clone CI run.
After the change to KLU (below), ``make crossings`` ran whole on commit 0c2e32a in 11.5 minutes (schematic with
the extracted core, nominal sample), every testbench to its end. ``qth`` read, at codes 5, 15 and 50:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code 5 (pe)
     - Code 15 (pe)
     - Code 50 (pe)
     - VTH threshold at 0.3 pe (pe)
   * - ss_cold_3v6
     - -0.020
     - -0.020
     - -0.017
     - +0.023
   * - ff_hot_3v0
     - -0.014
     - -0.014
     - -0.002
     - -0.034
   * - ss_cold_bcs
     - -0.014
     - -0.017
     - -0.014
     - -0.035
   * - ff_hot_wcs
     - -0.020
     - -0.020
     - -0.011
     - +0.024
   * - tt_wcs
     - -0.017
     - -0.020
     - -0.011
     - +0.024
   * - tt_bcs
     - -0.017
     - -0.017
     - -0.008
     - -0.035

Each is within its row's limit (0.033, 0.039 and 0.060 pe). The last column is the ``threshold`` testbench of the
same run: in VTH mode the trip at 0.3 pe spreads over 0.059 pe across the crossings, with the capacitor corner,
while in QTH mode code 15 spreads over 0.006 pe. The ``qth_dac`` unit read -0.22% (ss_cold_3v6) to +0.18%
(ff_hot_3v0) from its design value and the worst ratio error of codes 15 and 50 -1.04% (ff_hot_wcs), as in the run
before KLU. Every other row of the crossing run was met: droop at most 0.295 mV, probe 0.024% and 12.5 ns, hold
timing -1.19 ns, phase margin at least 69.5 deg and gain margin at least 17.2 dB, noise at most 0.0083 pe, INL at
most 0.052%, tail at most 0.017%, no wrong decision in ``frames``, shaper baseline 0.929 to 1.072 V, VBL movement
at most 0.033 mV and its image at SH at most 0.29 mV.

**Samples at one corner.** In the sign-off run of ``.ci/run`` on commit 1c87f65, ``qth`` ran its code 15
mismatch samples at tt only, while ``qth_dac`` ran them at all three corners. The row ``qth_code15`` named no
corners, and the sign-off draws a row's samples at the typical corner unless the row names its corners. It now
names tt, ss_cold and ff_hot, as ``qth_dac_ratio`` does.

**Clean-clone sign-off of commit 1c87f65.** ``.ci/run`` took 4842 s, of which the whole sign-off was 4806 s
(``knitag`` 4583 s, ``tag_core`` 223 s). ``tag_core`` ended ``SIGNOFF PASS``. ``knitag`` ended ``SIGNOFF FAIL``:
``overload`` and ``pileup`` at ss_cold had not finished after their 30 minutes, and ``threshold`` at ss_cold
sample 7 stopped with "timestep too small" at 21.6 us. ``frames`` at ss_cold took 1265 s there, against 332 s
in the last sign-off run before the charge threshold mode. Every other row was met, the three planted faults of
``knitag`` and the one of ``tag_core`` were caught, and ``make check`` passed (613 sequencer checks, 97 unit
tests). The three unmeasured rows stand in ``signoff/pending``. Why a run at ss_cold grew by about four times,
against about two at tt, is not found. Short scratch runs at ss_cold (the tester transient and one frame of
``threshold``, four at a time) took 65 s as built, 44 s without ``qth_dac``, 38 s with the bias cell of commit
d1ee211 as well, and 22 s without the eight new level shifters too.

**The ss_cold factor was the matrix solver.** ngspice's ``rusage all`` after one ``threshold`` sample cut to the
tester transient and one bisection frame (sample 1 of the clean-clone run's decks, extracted core, three runs at
a time) gave the same work at every corner: 10,161 time points and 30,676 iterations at tt, 10,721 and 32,997
at ss_cold. The time did not follow: 83 s at tt (device loading 62 s, matrix factoring 9 s), 84 s at ff_hot,
and 300 s at ss_cold, where factoring took 197 s and loading 74 s. The devices and the time steps were not the
cause, the sparse matrix factoring of ngspice's default solver (Sparse 1.3) was, and the cut-down scratch runs
above had only shrunk the matrix. With ``klu`` in the options of both configurations the same runs took 64 s
at tt and 69 s at ss_cold (factoring 4.4 and 4.7 s), with the same time points and decisions. Runs of
``signoff sim`` with KLU, one testbench at one corner: ``threshold`` at ss_cold, samples 1 to 8, read the same
error as the clean-clone run of 1c87f65 to the last digit in samples 1 to 6 and 8, and sample 7, which had
stopped there with "timestep too small" at 21.6 us, read +0.016 pe; the eight took 162 s, four at a time.
``overload`` at ss_cold ran in 339 s and ``pileup`` at ss_cold in 373 s, both with 0 wrong decisions (neither
had finished in 30 minutes with Sparse). ``core`` of ``tag_core`` at tt read the same 16 errors as that run.
``noise`` and ``qth_dac`` keep Sparse through ``.options sparse`` in their decks, because KLU breaks ``.noise``;
the ``noise`` log names Sparse, and its figure at tt is unchanged (0.00726 pe).

**Power-up with KLU.** The first clean-clone ``.ci/run`` with KLU (commit c105504) took 2117 s for the whole
sign-off, and ``power_up`` at tt with AVDD first stopped with "timestep too small" at 15.54 us, as DVDD passed
0.66 V; the other five runs and every other row were met. A copy of that run cut at 20 us stopped at the same
point in 12 s, and the same copy with Sparse ran through. With every node saved, the last time points showed
seven level shifters whose inputs are low (q_on and the six bit lines) flipping together: their latches had come
up with AVDD alone in the state of a high input (XP 2.80 V, XN 1.59 V), and as DVDD rose the inverter inside each
cell turned M4 on, which pulled XP down against M6 until the latch regenerated. The latch is symmetric, so with
DVDD absent its state was left to the solver. Three solver settings, each tried on the six runs cut at 32 us,
were no fix: a relative pivot tolerance of 1e-2 ran tt through but stopped ss_cold with AVDD first at 16.9 us, and
gmin = 1e-10 and maxord = 2 stopped where KLU did. With the period of the pacing source set to 20 ns the run went through, and with 10 ns it
stopped; that source gives no breakpoints (below), so the stop followed small changes of the numerics. Now M6 is 2 um
long against M5's 1 um, so that with DVDD absent the PMOS pair comes up with XN high, the state of a low input:
the cells with low inputs no longer flip when DVDD rises, and only the four whose sequencer outputs reset high
(az_track, pk_track, bot_ground, q_reset) switch, driven by their inputs. All six cut runs then ran through, and
so did the whole ``power_up`` testbench at every corner and both supply orders (0 wrong decisions). Without the
pacing source (below), ss_cold with AVDD first stopped again, at 14.93 us. Its last time points showed no flip:
the XP nodes of the eight cells with low inputs, left at about 1.4 V with both of their devices off while DVDD
was absent, fell smoothly as M4 turned on, with the YB outputs rising from 1.07 to 1.61 V. With 1 TOhm from every
node to ground (``rshunt``, in the power-up deck only) the six cut runs ran through, and so did the whole
testbench at every corner and both orders, 0 wrong decisions. The same shunt on the symmetric latch still stopped
at tt and ss_cold with AVDD first, so both changes stay. The weaker M6
also shortened the window of the bit lines: the ``qth_dac`` unit at tt read -0.23% from its design value, so the
input diode was trimmed from 0.98383 um to 0.98157 um wide, which gives +0.04%.

**Pacing source without breakpoints.** The power-up testbench had a source ``vpace`` meant to give a breakpoint
every 50 ns over the supply ramps. A pulse with zero width gives ngspice no breakpoints: a copy of that source
beside an RC, with a 1 us step limit, took 68 time points over 40 us, and with a width of a quarter period
14,090. A trial with a 1 us step limit between a paced start and paced frames took 0.1 to 0.3 us steps through
the DVDD ramp, and its anode pulses after the reset were unresolved. The testbench has always run on its 50 ns
step limit, so the source is removed.

**Sign-off run time after KLU.** Three changes were made for the 30 minutes of the plan, each measured in a
clean-clone ``.ci/run``:

1. KLU (commit c105504): the whole sign-off took 2117 s against 4806 s, ``knitag`` 1916 s (its simulations
   1615 s, its three planted faults 300 s) and ``tag_core`` 201 s after it. The runs of the simulations added up
   to 10,757 s of one core, and the model, flow and logic commands to about 720 s more.
2. ``tag_core`` beside the planted faults of ``knitag`` (``.ci/run`` of commit 2c34e51): the faults run three
   co-simulated ``frames`` at once and leave five cores idle for about 300 s, so ``.ci/run`` now starts
   ``tag_core`` on five cores when the spec line of ``knitag`` is printed. Its 48 ``core`` samples then took
   368 s beside the faults' 322 s.
3. Row order (same run): the sign-off started its runs in the order of the rows, the locked rows first, so the
   co-simulated testbenches of the project's rows (``frames_qth``, ``overload``, ``pileup``, ``power_up``)
   started last and ended alone. Their rows now stand first among the project's rows.

The run of commit 2c34e51 still took 2155 s: the simulations 1779 s and ``tag_core`` ended 54 s after the
faults. The simulations had grown to 12,626 s of one core. One cause was found: the weaker M6 of the level
shifter. A ``threshold`` sample at tt took 98 s and 10,879 time points with it, against 86 s and 10,296 with
the old latch, both run together on an idle machine, with the same trip. The last run to start,
``power_qth`` (114 s), started at 1665 s and ended the simulations alone, so its row now stands before the long
ones (commit 5e08f8f). Divided over eight cores, the simulations need at least about 1,670 s, and with the
faults about 2,000 s, so scheduling alone does not bring the sign-off under 30 minutes: the simulations must
take about a fifth less. The next steps are a power-up fix that leaves the latch's speed as it was, and
breakpoints that work in the quiet 1.1 ms of the power-up reset in place of its 50 ns step limit (about 600 s
of one core).

The clean-clone ``.ci/run`` of commit 5e08f8f (the ``qth`` deck with the shunt of the next note, and
``power_analog_qth`` ahead of the long rows) exited 0 with both configurations ``SIGNOFF PASS`` and every row
met: the whole sign-off took 1894 s, ``knitag`` 1832 s (its simulations 1584 s, its faults 247 s) and
``tag_core`` 306 s beside the faults, ending 62 s after ``knitag``. That is 94 s over the 30 minutes.

**Code 50 at ss_cold.** In the run of commit 2c34e51, ``qth`` at code 50 and ss_cold stopped with "timestep too
small" (node AVDD named) at 45.6 us, the strobe of the last frame, after its six decisions, so the row had no
value. A copy of that run stopped at the same point; with ``rshunt = 1e12`` or with ``gmin = 1e-11`` it ran to
its end with the same trip, -0.014 pe. The ``qth`` deck now has the shunt, and ``signoff sim`` of ``qth`` at
every corner read the same figures as before (code 15 -0.033 to -0.011 pe over its samples, code 5 -0.017 pe,
code 50 -0.014 to -0.005 pe).

**QTH mode and the probe right after reset.** The sequencer's mode register resets to VTH mode, so ``q_on`` is
low in reset, and with QMODE high the DAC and integrator start only after RST_N rises. In test mode the register keeps its value,
but with TEST and QMODE high through reset the sequencer takes both on the same clock edge (scratch run of the
sequencer RTL in Icarus), so the integrator starts then too. Scratch runs of the channel fixture with QMODE high
through reset (schematic blocks with the extracted core, sequencer in d_cosim) showed the integrator output
coming up to VCM inside the second frame after RST_N, which then missed a 1 pe pulse. The probe buffer is off
until the sequencer takes TEST, and in a frame 300 ns after RST_N the probe was still rising at the SYNC edge.
Neither was changed in the circuit. The datasheet now lets QTH decisions count 0.4 ms after RST_N rises or
after the mode changes, takes the probe's amplitude from a later frame, and gives the figures of those runs in
"Power-up and reset" and "Test mode".


Sign-off run time under 30 minutes
----------------------------------

The clean-clone sign-off of commit 5e08f8f took 1894 s, 94 s over the 30 minutes of the plan. Its simulations
fill all eight cores nearly to the end, so only less work could shorten it. Each testbench was first run once at
tt (``signoff sim signoff/knitag.toml BENCH --corner tt -j 1``, eight testbenches at a time, schematic with the
extracted core):

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs in the sign-off
     - Time of one run at tt
     - Time points
   * - ``threshold``
     - 48
     - 82 s
     - 8,869
   * - ``frames`` (and the two circuit faults)
     - 5
     - 271 s
     - 40,758
   * - ``frames_qth``
     - 3
     - 287 s
     - 41,937
   * - ``overload``
     - 3
     - 380 s
     - 55,079
   * - ``pileup``
     - 3
     - 409 s
     - 60,469
   * - ``power_up``
     - 6
     - 245 s
     - 43,161
   * - ``qth``
     - 18
     - 48 s
     - 4,847
   * - ``model``
     - 3
     - 180 s
     -

Eight runs at a time are slower than two: the same ``power`` run took 82 s beside one other run and 121 s beside
seven co-simulated ones. Run times here are therefore compared at equal load, or by their Newton iterations
(``rusage all``).

**Threshold bisection.** The bisection of ``threshold`` now spans 0.1 pe either side of the programmed 0.3 pe in
six frames, as ``qth`` does, in place of 0.1 to 0.5 pe in eight. The resolution goes from 0.0016 to 0.003 pe, and
a trip outside the window reads 0.098 pe from its value, so it still fails the row. Sample 1 at tt took 67 s
against 85 s on the same deck copy, and read -0.0141 against -0.0133 pe. Samples 1 and 2 at ss_cold and ff_hot
read within 0.0008 pe of the eight-frame bisection. A 100 ns maximum step in the same deck saved another 10%, but
moved the gain read from the last frame by 0.35%, so it was not taken. A first cut that set the step count
before the second transient, to derive the run's end from it, failed every measurement after the bisection at
ss_cold and ff_hot: a vector made with ``let`` belongs to the plot that is current, and the transient opens a new
one. The step count is set after the transient again, as in ``qth``, and the run's end keeps its literal.

**Power-up steps.** The 50 ns step limit gave 22,000 time points to the quiet 1.1 ms of the reset, half of the
run. With a 200 ns limit, AVDD first at ff_hot stopped with "timestep too small" at 14.35 us as DVDD rose. A
pacing source now gives breakpoints every 100 ns over the first 120 us (a pulse with equal rise, width and fall,
and 400 pulses), which keeps the steps under 40 ns through the supply ramps and the wake-up of the bias, and the
200 ns limit carries the reset. Unlike the pacing source removed earlier, this one has a width, so it gives
breakpoints. All six runs then decided every frame right, with 31,000 time points in place of 43,000.

**Clock.** In a quiet stretch of ``frames`` the pulse source of CLK alone set 24 time points a cycle: each of
its four corners is a breakpoint, after which ngspice restarts at a tenth of its last step and doubles from
there. Longer edges do not help, because the restart scales with them: 4 ns edges cut the iterations of
``power`` by 13% only, and were not taken. Two clocks made in the event domain were tried and given up:

1. A ``d_osc`` straight into the clock input of d_cosim stopped ``frames`` at tt with "time reversal in Icarus
   Shim VPI" at 5.55 us.
2. A ``d_osc`` driving CLK through a ``dac_bridge`` with 1 ns edges and 50 Ohm took 9 time points a cycle.
   ``frames`` took 153 s against 240 s (81,000 against 120,000 iterations) with the same decisions, and
   ``frames``, ``frames_qth``, ``pileup`` and ``probe`` ran at every corner. The sequencer then took each edge
   at the first time point past half DVDD, up to 1 ns late. But ``overload`` and ``power_up`` at ff_hot stopped
   with "timestep too small" at the latch node XN of a level shifter (bot_ground and az_track) as the sequencer
   switched it. 1 TOhm from every node to ground, which ``power_up`` already has, did not carry ``overload``
   through either.

The pulse source stays, because no other clock ran every testbench at every corner.

**Tolerance of the decision testbenches.** ``overload`` and ``pileup`` judge decisions only, as ``threshold``
and ``qth`` do, and now run at reltol=1e-3 as those do. At tt, ``overload`` took 16% fewer iterations and
``pileup`` 16% fewer, with the same decisions, and the reported shifts of the pile-up frames moved by at most
0.00001 pe. Both decided every frame right at ss_cold and ff_hot too, and the shift after 100 pe read -0.025 pe at
ss_cold and +0.002 pe at ff_hot, as before. ``power_up`` at reltol=1e-3 stopped with "timestep too small" at
14.37 us with AVDD first at ff_hot, in the DVDD ramp, so it keeps reltol=1e-4. ``frames`` and ``frames_qth`` keep
it too, because they also print the VBL movement of some 20 uV.

The clean-clone ``.ci/run`` of commit aa0de4b, with the bisection, the power-up steps and the tolerance above,
exited 0 with both configurations ``SIGNOFF PASS`` and every row met. The whole sign-off took 1631 s: ``knitag``
1617 s (its simulations 1360 s, its three planted faults 257 s) and ``tag_core`` 268 s beside the faults. From
the times of each run's files, its decks took 10,118 s of one core, of which ``threshold`` 3,045 s (63 s a sample),
``power_up`` 1,247 s, ``pileup`` 1,139 s, ``overload`` 1,053 s, ``qth`` 931 s, ``frames_qth`` 858 s and
``frames`` 827 s. The threshold error read -0.017 to +0.011 pe at tt, +0.011 to +0.039 pe at ss_cold and -0.045 to
-0.020 pe at ff_hot, against -0.018 to +0.010, +0.010 to +0.040 and -0.045 to -0.020 pe with the eight-frame
bisection. The co-simulated testbenches still spend most of their time points on the clock's breakpoints.
