Knitag datasheet
================

Knitag is one hit-tagging channel of a multi-anode photomultiplier readout chip in IHP SG13G2. On every
laser shot it integrates the anode charge, shapes it into a semi-Gaussian pulse that peaks about 1 us later,
and tells you whether the held peak exceeds the held baseline plus the threshold that you program on VTH. The
baseline is sampled on every frame at the SYNC edge, before the pulse rises, so the offsets of the
preamplifier and shaper cancel without per-chip tuning.

The analog chain runs from AVDD = 3.3 V (3.0 to 3.6 V) and the sequencer from DVDD = 1.2 V (1.08 to 1.32 V),
from -20 C to 85 C. The corners are tt (3.3 V, 27 C), ss_cold (ss devices, wcs passives, 3.0 V, -20 C) and
ff_hot (ff devices, bcs passives, 3.6 V, 85 C).

Every figure names the run that made it and what was simulated: the extracted layout of the auto-zero core
(``tag_core``, capacitance only) with every other block as its schematic, the schematics alone, or the
real-number model. "Sign-off run" means ``signoff run signoff/knitag.toml`` or ``signoff run
signoff/tag_core.toml`` on 2026-12-24, which simulate the extracted core. Rows with mismatch give the range over
16 samples a corner.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Function
   * - IN
     - analog
     - Anode input, for a current pulse that pulls charge out of the pin. One photoelectron (pe) is 0.144 pC.
   * - VTH
     - analog
     - Threshold, VTH = k_th times the threshold in pe, 0 to 1.0 V.
   * - IREF
     - analog
     - Bias reference, 10 uA into the pin. The charge threshold's step is a copy of it.
   * - PROBE
     - analog
     - Peak-hold node in test mode, for a 10 pF tester input.
   * - CLK, RST_N, SYNC, TEST
     - DVDD
     - 40 MHz clock, active-low reset, laser SYNC (rising edge, high for at least 50 ns), test mode.
   * - DELAY[5:0]
     - DVDD
     - Peak-hold delay in clock cycles, set by the tester procedure below.
   * - QMODE
     - DVDD
     - Threshold mode, static: low for the VTH threshold, high for the charge threshold.
   * - QCODE[5:0]
     - DVDD
     - Charge threshold in steps of 0.02 pe (2.88 fC), 0 to 1.26 pe, static. Unused when QMODE is low.
   * - HIT
     - DVDD
     - Decision of the last frame, registered, valid until the next decision.
   * - AVDD, AVSS, DVDD, DVSS
     - supply
     - 3.3 V analog, 1.2 V logic.

Operation
---------

SYNC passes two synchronising flip-flops, and cycle 0 is the clock edge that sees its rising edge, two to
three cycles after the SYNC edge. The sequencer then runs the frame below, in clock cycles from cycle 0, with
D = max(DELAY, 4) in VTH mode (QMODE low). The charge threshold mode (QMODE high) is described in its own
section below.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Action
   * - 0
     - The baseline is held on the AZ capacitor, and DELAY, QMODE and QCODE are registered.
   * - 1
     - The AZ capacitor's bottom plate moves from AVSS to VTH, which adds the threshold to the held baseline.
   * - D
     - The peak is held.
   * - D + 2
     - The comparator decides.
   * - D + 4
     - The decision is registered into HIT.
   * - D + 5, D + 6
     - The strobe and threshold are released, then both holds track again.
   * - 150
     - SYNC is armed again.

::

   cycle        0   1              D     D+2   D+4 D+5 D+6             150
   SYNC     _|^^|_______________________________________________________|^^|___
   az_track ^^^^|_________________________________________|^^^^^^^^^^^^^^^^^^^^^
   th_sel   ________|^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^|________________________
   pk_track ^^^^^^^^^^^^^^^^^^^^^^^|__________________________|^^^^^^^^^^^^^^^^^
   strobe   _____________________________|^^^^^^^^^^^^|__________________________
   HIT      ==== last decision ==================X==== this frame's decision ====

SYNC edges 3.75 us or more apart are all taken, so the laser may run at up to 266.7 kHz. A SYNC edge whose
synchronised rise comes before cycle 150 of the running frame is ignored, and HIT keeps its value. With the
two to three cycles of synchronisation, that means every SYNC less than 3.725 us after the last one is
ignored, and one between 3.725 us and 3.75 us may or may not be taken, depending on its phase against CLK. In
the frame the anode pulse must arrive 20 ns after the SYNC edge, as in every testbench.

The re-arm at cycle 150 gives the tail of the shaped pulse time to decay before the next baseline is held.
At a 3.75 us period a frame just above or just below the threshold decides right after 5 pe and 20 pe frames
at every corner, and the next frame reads as follows (``pileup`` testbench, sign-off run, nominal sample,
extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - wrong decisions in 13 frames (0.36 and 0.25 pe after 5 and 20 pe, 0.45 pe after 100 pe)
     - 0
     - 0
     - 0
   * - shift of the next frame after 5 pe
     - +0.001 pe
     - -0.002 pe
     - +0.000 pe
   * - shift of the next frame after 20 pe
     - +0.003 pe
     - -0.007 pe
     - +0.001 pe
   * - shift of the next frame after 100 pe
     - +0.006 pe
     - -0.025 pe
     - +0.002 pe

The figures in this table come from the sign-off run in ``.ci/run`` on commit aa0de4b. The ``overload``
testbench read 0 wrong decisions at every corner in the same run.

Each shift is the next frame's held peak less its held baseline plus threshold, against the same for a settled
frame of the same charge, divided by the gain of a 5 pe frame. A negative shift means the frame reads low, as if
the threshold had risen by that much. After a 100 pe frame the next frame's threshold rises by up to 0.025 pe
(ss_cold), so a frame less than that above the threshold may read no hit there. At ss_cold the shaper's pulse
still sits 0.39 mV above its baseline 3.75 us after 5 pe and 1.58 mV after 20 pe (scratch copies of the
linearity testbench, schematic with the extracted core), which is close to the next baseline hold. Before the
power cut, at a 3 us period it would be 7.95 mV and 30.3 mV, and the threshold would rise by 0.044 pe and 0.166 pe (scratch
runs at ss_cold on the extracted core, in the design notes under "Pile-up at the shortest SYNC period"), so the
re-arm was moved from cycle 120 to 150. Cycle 150 also lies below 157, 160 cycles less the three of
synchronisation, so SYNC at 4 us is taken at any phase against CLK.

Setting DELAY
-------------

The DELAY code places the peak hold on the peak of the shaped pulse at your part's own speed:

1. Hold TEST high while the sequencer is idle. Both holds then track, HIT is low and PROBE copies the peak
   hold node.
2. Inject a pulse of about 2 pe 20 ns after a SYNC edge and measure the peak time t_peak of PROBE after that
   SYNC edge.
3. Set DELAY = round((t_peak - t_probe) / 25 ns) - L, with t_probe = 10 ns (the probe buffer's delay, 9.3 ns
   at typical in the ``probe`` testbench, 12.5 ns since the power cut) and L = 3 cycles of SYNC latency.
4. Release TEST. It takes effect when the sequencer is idle. In QTH mode, wait out the 0.4 ms of "Charge
   threshold mode" after RST_N rises, or after you release TEST if QMODE changed while TEST was high, before you
   rely on the decisions.

Every testbench that needs a DELAY code runs this procedure first at its own corner. It gives DELAY = 34 at tt,
39 at ss_cold and 29 at ff_hot (``model`` testbench in the sign-off run, extracted core). The peak hold then
lands -0.50 ns, -0.77 ns and -0.43 ns from the shaper's peak (``probe`` testbench, sign-off run).

Programming the threshold
-------------------------

The threshold scale is k_th = 200 mV / alpha, with alpha = 0.945 fixed at the typical corner, so
k_th = 211.6 mV/pe and a 0.3 pe threshold is VTH = 63.5 mV. Alpha on the extracted core reads 0.944 at tt and
0.938 to 0.949 over the corners and mismatch samples (``core`` testbench, sign-off run of ``tag_core``). Keep
VTH on a low-impedance source (the testbenches use 200 Ohm and 10 pF at the pin), because the AZ capacitor's
2 pF is switched onto it at cycle 1.

The specification holds the threshold within 0.08 pe at a programmed 0.3 pe. The ``threshold`` testbench
bisects the injected charge at which HIT turns on, after a 5 pe frame, in 0.003 pe steps, at 16 mismatch samples
a corner (sign-off run in ``.ci/run`` on commit aa0de4b, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold error after auto-zero
     - Before auto-zero
   * - tt
     - -0.017 to +0.011 pe
     - -0.001 to +0.288 pe
   * - ss_cold
     - +0.011 to +0.039 pe
     - +0.016 to +0.320 pe
   * - ff_hot
     - -0.045 to -0.020 pe
     - -0.007 to +0.270 pe

The error before auto-zero is what the channel would show with the held baseline replaced by its nominal
level, from the held baseline's departure from VBL divided by the gain. Auto-zero removes it to within the
spread of the comparator offset and the holds' pedestals.

Away from 0.3 pe the error grows with the programmed value, because the gain at the hold follows the
cap_cmim spread (183.2, 200.0 and 218.9 mV/pe at ss_cold, tt and ff_hot in the model's held-peak record) while
k_th is fixed. The model's threshold record (``make records``, model with the parameters of ``make
model-params``, no mismatch) gives:

.. list-table::
   :header-rows: 1

   * - Programmed
     - tt
     - ss_cold
     - ff_hot
   * - 0.1 pe
     - -0.006 pe
     - +0.006 pe
     - -0.015 pe
   * - 0.3 pe
     - -0.007 pe
     - +0.024 pe
     - -0.034 pe
   * - 0.5 pe
     - -0.007 pe
     - +0.041 pe
     - -0.054 pe
   * - 0.7 pe
     - -0.008 pe
     - +0.059 pe
     - -0.072 pe
   * - 1.0 pe
     - -0.009 pe
     - +0.085 pe
     - -0.101 pe

From 0.8 pe at ff_hot and at 1.0 pe at ss_cold the error passes 0.08 pe. If you need a tighter
threshold there, use the charge threshold mode below, whose step follows the gain, or scale VTH with the gain
that you measure on the probe pin in test mode, in a frame after the first one after reset (see "Test mode").

Charge threshold mode
---------------------

With QMODE high the threshold is a charge, so it no longer follows the absolute value of cap_cmim. The channel's
gain is Q / Cf times the shaper's ratios, while VTH is a voltage, which is why the VTH threshold in pe moves
with the capacitor corner (see above). In QTH mode ``qth_dac`` steers a binary-weighted current, copied from
IREF, into an integrator for exactly 16 clock cycles, and the integrator drives the AZ capacitor's bottom plate
(AZ_BOT) through the whole frame. The step at the top plate is alpha N I T / C_q, where C_q = 2 pF is the
integrator's cap_cmim feedback capacitor, so the threshold in charge goes as alpha N I T Cf / C_q: a capacitor
ratio, a mirror ratio, the reference current and the clock period. The integrator's offset is present when the
baseline is held and after the step, so auto-zero removes it.

The threshold is QCODE times 0.02 pe, or 2.88 fC at the input, so code 15 is 0.3 pe and code 50 is 1.0 pe. The
unit current is about IREF / 470 (21.15 nA at tt with the nominal 10 uA, from the model's block run), and the
step lasts 16 clock periods, 400 ns at 40 MHz, so the threshold scales as::

    threshold = 0.02 pe x QCODE x (IREF / 10 uA) x (40 MHz / f_CLK)

Scratch copies of the ``qth_dac`` testbench at every corner (schematic, nominal sample) give the unit step at
IREF = 9 uA as 0.8997 to 0.8999 times its value at 10 uA, and with a 28 ns clock period as 1.1203 to 1.1211
times its value at 25 ns, against 0.9 and 1.12 from the relation. No channel testbench runs at another IREF or
clock.

The frame in QTH mode differs from the VTH frame in these cycles, with D = max(DELAY, 19), so that the step
has settled before the peak is held:

.. list-table::
   :header-rows: 1

   * - Cycle
     - Action
   * - 0
     - The baseline is held with the integrator in reset, holding AZ_BOT at VCM.
   * - 1
     - The integrator's reset opens. th_sel and bot_ground stay low in QTH mode, so VTH is never switched
       onto the plate.
   * - 2 to 18
     - Each bit of QCODE steers its share of the current into the integrator (16 cycles).
   * - D, D + 2, D + 4
     - The peak is held, the comparator decides and HIT is registered, as in VTH mode.
   * - D + 6
     - The integrator's reset closes with the holds.

QMODE and QCODE are registered at cycle 0, so a change in the middle of a frame takes effect at the next one.
While the sequencer is idle outside test mode, the mode also follows the QMODE pin. In test mode it keeps its
value, so a QMODE change made while TEST is high takes effect when the sequencer leaves test mode. The mode
register resets to VTH mode, so the DAC and the integrator are off while RST_N is low, and with QMODE high they
turn on five clock edges after RST_N rises, on the edge at which the sequencer also takes a TEST held high
through reset (scratch run of the sequencer RTL in Icarus, not kept). The integrator's amplifier inputs move
VCM by 1.2 mV when the mode changes, which VCM's low-pass removes in about 0.4 ms (scratch transient of the
``qth_dac`` testbench at tt, schematic). The decisions therefore count from 0.4 ms after the mode changes:
after a QMODE change, after TEST is released if QMODE changed while TEST was high, and in QTH mode after RST_N
rises (see "Power-up and reset"). In VTH mode the DAC, its amplifiers and the IREF copy draw 0.001 uA
(``qth_dac`` testbench).

The ``qth`` testbench bisects the injected charge at which HIT turns on after a 5 pe frame, as ``threshold``
does, at codes 5, 15 and 50. The error against the programmed charge is as follows, with four mismatch samples a
corner at code 15 and the nominal sample at the other codes, on the extracted core. The figures come from the
sign-off run in ``.ci/run`` on commit aa0de4b.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 5 (0.1 pe)
     - Code 15 (0.3 pe)
     - Code 50 (1.0 pe)
     - VTH mode at 0.3 pe (``threshold``, 16 samples)
   * - tt
     - -0.017 pe
     - -0.033 to -0.014 pe
     - -0.011 pe
     - -0.017 to +0.011 pe
   * - ss_cold
     - -0.017 pe
     - -0.033 to -0.011 pe
     - -0.014 pe
     - +0.011 to +0.039 pe
   * - ff_hot
     - -0.017 pe
     - -0.030 to -0.011 pe
     - -0.005 pe
     - -0.045 to -0.020 pe

The limit of the project rows is 0.03 pe plus 3% of the programmed charge (0.033, 0.039 and 0.060 pe). Unlike
the VTH threshold, the error barely moves with the corner. Nearly all of it is a fixed offset of about
-0.017 pe: the AZ switches' edges move the bottom plate while the integrator, then a follower in reset, holds
it more loosely than the AVSS switch does in VTH mode, and the reset opens at cycle 1 before the plate has come
back. The design notes give the runs behind this. The eight frames of ``frames`` at code 15 decide correctly at
every corner in QTH mode (``frames_qth``, sign-off run, sequencer in d_cosim). The first of them comes 4.3 us
after RST_N rises, inside the 0.4 ms above, and carries 0 pe, which no threshold step above zero turns into a
hit.

The unit against its design value, with C_q at its own corner taken out, reads -0.32% to +0.73% at tt,
-0.43% to +0.66% at ss_cold and -0.22% to +0.81% at ff_hot over four mismatch samples a corner, and +0.03%,
-0.07% and +0.13% at the nominal samples (``qth_dac`` testbench, ``signoff sim`` on commit 62849dc, schematic).
The step of a code N falls short of N units by 0.82% at codes 15 and 50 in the nominal run at tt, and by 0.30%
to 1.01% over the four samples a corner, from charge that the steering switches lose at their edges.

In QTH mode the integrator and the DAC add an estimated 0.0022 pe of noise to the threshold at tt (0.0022 pe
at ss_cold, 0.0023 pe at ff_hot, the same nominal runs): the amplifier's output noise between
cycle 1 and the strobe, kT/C of the reset on C_q, and the shot noise of the DAC current, in quadrature. With the
channel's 0.0073 pe at tt the total is about 0.0076 pe.

Noise and hit probability
-------------------------

The input-referred noise is 0.0073 pe at tt, 0.0070 pe at ss_cold and 0.0077 pe at ff_hot (``noise``
testbench, sign-off run). ngspice has no periodic noise analysis and its devices are silent in a transient, so
the figure is an estimate from ``.noise`` at the shaper output: two samples of the output noise, for the
baseline and the peak, plus kT/C of both 2 pF holds, referred to the input by the 1 pe pulse height.

With that noise on each held sample, the model's hit probability against charge around a programmed 0.3 pe
(``make records``, 100 frames a point, seed 1) is:

.. image:: hit_probability.png
   :alt: Hit probability against charge at the three corners

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise from the testbench
     - Noiseless trip (model)
     - 50% point (fit)
     - Sigma (fit)
   * - tt
     - 0.0073 pe
     - 0.2935 pe
     - 0.2934 pe
     - 0.0066 pe
   * - ss_cold
     - 0.0070 pe
     - 0.3235 pe
     - 0.3235 pe
     - 0.0063 pe
   * - ff_hot
     - 0.0077 pe
     - 0.2655 pe
     - 0.2655 pe
     - 0.0069 pe

The fitted sigma is 0.0063 pe to 0.0069 pe, close to the noise put in, as expected with 100 frames a point.
The 50% point is the model's noiseless trip, so noise moves the threshold by no more than 0.0001 pe.

Linearity and the held peak
---------------------------

The held peak above the held baseline is linear within 0.030% at tt, 0.015% at ss_cold and 0.061% at ff_hot
of the 5 pe span, from a least-squares line through frames at 0 to 5 pe in 1 pe steps (``inl`` testbench,
sign-off run). The next baseline, 4 us after a 5 pe frame, sits 0.0128%, 0.0125% and 0.0079% of the 5 pe
amplitude from the settled baseline.

The model's held-peak record over 0 to 5 pe in 0.05 pe steps (``make records``) gives 200.00, 183.20 and
218.85 mV/pe at tt, ss_cold and ff_hot, with an intercept of 0.6 mV to 0.9 mV from the difference of the two
holds' pedestals. The model is linear by construction, so its deviation from the line (0.0055% to 0.0089%)
comes only from the tail of the previous frame.

.. image:: held_peak.png
   :alt: Held peak against charge at the three corners

Hold droop
----------

The held baseline moves by at most 0.24 mV at tt, 0.20 mV at ss_cold and 0.29 mV at ff_hot from its sample to
the decision, at 85 C and VTH = 0, over frames at 0 pe, just above the threshold and 5 pe (``droop`` testbench,
sign-off run). The limit is 2 mV.

Test mode
---------

With TEST high and the sequencer idle, both holds track and the probe buffer drives PROBE from the peak-hold node.
Into a 10 pF tester input the probe peak is within 0.017%, 0.026% and 0.010% of the shaper's peak at tt, ss_cold
and ff_hot, and comes 12.5 ns, 10.5 ns and 8.0 ns after it, in a test frame 2.3 us after RST_N rises with TEST
high through reset (``probe`` testbench, sign-off run). The probe buffer is off until the sequencer takes TEST, so
PROBE starts from 0 V and rises from about 0.2 us after RST_N rises. Scratch copies of the ``probe`` testbench at
every corner (schematic blocks with the extracted core, sequencer in d_cosim, not kept) held TEST high through
reset, raised RST_N at 0.6 us and sent a 2 pe pulse in each frame. With the first SYNC 300 ns after RST_N, PROBE
was still rising at the SYNC edge (0.71 V against its 1.07 V baseline at ss_cold), so the probe's peak above its
level there read 5.7%, 99.8% and -0.64% off the shaper's at tt, ss_cold and ff_hot. With the first SYNC 400 ns
after RST_N it read -0.055%, +0.060% and -0.029%, and the frames 4 us and 8 us later read within 0.027% in both
runs. The probe's peak came 8.7 ns to 12.5 ns after the shaper's in every first frame, as in the later ones. The
first frame after reset therefore gives you the peak time for DELAY, but a gain that you measure on the probe pin
comes from a later frame. HIT stays low in test mode. The probe buffer draws no current when TEST is low.

Power
-----

.. list-table::
   :header-rows: 1

   * - Supply
     - Current at tt
     - Power at tt
     - Source
   * - AVDD, 3.3 V
     - 476.3 uA
     - 1.572 mW
     - ``power`` testbench, two normal frames, sign-off run
   * - DVDD, 1.2 V, level shifter inputs and drivers
     - 0.87 uA
     - 0.001 mW
     - the same run
   * - DVDD, 1.2 V, sequencer
     - 75 uA
     - 0.090 mW (estimate)
     - flow testbench: the routed sequencer in Icarus for ten 4 us frames, activity read into OpenROAD at the
       typical Liberty corner, ``make flow``
   * - all
     -
     - 1.662 mW (estimate)
     -
   * - all supplies of the channel in QTH mode at code 15
     -
     - 1.631 mW
     - ``power_qth`` testbench, sign-off run

The transistors of the channel draw 1.573 mW at typical in VTH mode and 1.631 mW in QTH mode, and the sequencer
adds an estimated 0.090 mW, so the channel comes to about 1.662 mW in VTH mode, under the 2 mW of the
specification. The sequencer's figure comes from a workload in QTH mode at QCODE 63, which toggles every line. The sequencer runs in d_cosim in every
channel testbench and draws nothing there, so its share is an estimate from the flow. The analog blocks draw
the following at tt, from an operating point of the analog chain with a supply source for each block (scratch
runs on the schematic, not part of the testbenches):

.. list-table::
   :header-rows: 1

   * - Block
     - Current at tt
   * - bias, VCM and VBLREF references
     - 60 uA
   * - CSA
     - 79 uA
   * - each Sallen-Key opamp
     - 50 uA
   * - last-stage opamp
     - 97 uA
   * - VBL buffer
     - 96 uA
   * - ``tag_core``
     - 41 uA

The probe buffer and the level shifters draw no static current in normal mode. The specification bounds power
at typical only.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - ``tag_core``
     - 14,768 um2 (85.7 um by 172.4 um)
     - layout check of the sign-off run of ``tag_core``
   * - sequencer
     - 6,305 um2 of standard cells, fill left out
     - flow testbench (``make flow``)

The other analog blocks are not drawn, and their area is not given.

Overload
--------

A pulse of up to 100 pe is decided as a hit and leaves the next frame deciding correctly.
A PMOS clamp across the CSA feedback capacitor opens beyond about 11 pe and returns the CSA input to VCM within
1 us of a 100 pe pulse. The ``overload`` testbench checks 20, 50 and 100 pe frames, each followed by 0.45 pe
and 0.15 pe, and a 0.15 pe frame right after 100 pe, at tt, ss_cold and ff_hot (sign-off run).

Power-up and reset
------------------

You must hold RST_N low until 1.1 ms after AVDD reaches 3.0 V. Ten time constants of the VCM and VBLREF
low-passes at the slow corner come to 1.02 ms, and 1.1 ms rounds that up, so that the baseline no longer
drifts between the two holds of a frame. DVDD must be inside its range before RST_N rises, and either supply
can come up first. CLK need not run while RST_N is low, because the sequencer is held in asynchronous reset,
and every sequencer output is known from the moment RST_N is low (reset test of the ``logic`` testbench). The
first SYNC edge can come 300 ns after RST_N rises, and that first frame is the one in which you run the tester
procedure. It gives you the peak time, but not the probe's amplitude (see "Test mode").

Both low-passes are an rhigh resistor (0.5 um wide, 2028.5 um long with its 14 bends) into 6,667 um2 of
cap_cmim. At the slow corner the resistor is 1700 ohm/sq times 2028.5 um / 0.42 um of effective width, raised
by 11.3% at -20 C through its -2300 ppm/K coefficient, which gives 9.14 MOhm, and the capacitor is 11.0 pF, so
the schematic values give 100.6 us. With the gates of the CSA and the VBL buffer on them, the two sections read
as follows (``vcm_filter`` testbench, sign-off run).

.. list-table::
   :header-rows: 1

   * - Corner
     - VCM
     - VBLREF
     - Ten time constants
   * - tt
     - 67.0 us
     - 66.7 us
     - 0.67 ms
   * - ss_cold
     - 102.3 us
     - 101.9 us
     - 1.02 ms
   * - ff_hot
     - 39.6 us
     - 39.4 us
     - 0.40 ms

The ``power_up`` testbench ramps each supply from 0 V over 10 us, DVDD first and DVDD last, holds RST_N for
1.1 ms, sends the first SYNC 307 ns after RST_N rises and decides frames of 0.45 and 0.15 pe correctly from
the next frame on at tt, ss_cold and ff_hot, in VTH mode (sign-off run).

In QTH mode the decisions count only from 0.4 ms after RST_N rises (see "Charge threshold mode"). The DAC and the
integrator are off in reset. When RST_N rises, the mirror gate charges from the 1 uA copy of IREF, and the
integrator output comes within 1 mV of VCM 4.8 us (tt) and 5.4 us (ss_cold) after RST_N rises. A frame before that
can miss a hit. In a scratch run of the channel fixture at tt and ss_cold (schematic blocks with the extracted
core, sequencer in d_cosim, not kept, and no sign-off testbench runs it), QMODE was high and QCODE 15 through
reset, TEST was low, RST_N rose at 0.6 us, SYNC came every 4 us from 1.007 us with DELAY at the tester's code, and
a 1 pe pulse came 20 ns after each SYNC. The first frame's threshold step at the AZ top plate was 5.2 mV (tt) and
6.6 mV (ss_cold), about a tenth of the threshold, and it still reported the 1 pe pulse. The second frame missed
it, because the integrator output came up to VCM between that frame's baseline hold and its decision, and the step
was 1.010 V and 1.041 V in place of about 55 mV. From the third frame the steps were 49.7 mV to 56.0 mV, and every
decision was right.

Shaper pulse
------------

The shaper's 1 pe pulse peaks 897 ns after the anode pulse at tt, and its height follows the gain spread of the
corners. The plot shows the transistor pulse at the shaper output (solid, the model testbench's chain run,
schematic with the extracted core as its load) and the model's fitted sections on the same anode pulse (dashed).

.. image:: shaper_pulse.png
   :alt: Shaper pulse at 1 pe at the three corners, transistors and model

Real-number model
-----------------

``model/knitag_channel.sv`` models the channel for long records in Icarus. It steps on a 1 ns grid, by the
trapezoidal rule: the CSA's charge gain with its decay and rise, the pole-zero network's zero and pole, two
unity-gain biquads, the last stage's real pole and gain, the baseline as VBL plus its offset, the AZ and
peak holds with their pedestals and drift, the threshold summed with alpha, the charge threshold's step
alpha N I T / C_q while the bit lines are high, and the comparator's offset. It
takes the sequencer's phases and gives DEC, and it shows the held baseline, the held peak and PROBE as reals.

The ``model`` testbench makes its parameters at each corner from block simulations of the same run. The CSA and
shaper come from a 1 pe transient of the chain with the core tracking: the CSA's gain, decay and rise are fitted
to its own output, and the shaper's poles and gain to its response to that output. The holds, alpha and the
comparator offset come from the core alone, the probe lag from the probe buffer into 10 pF, and the unit
current and C_q from a run of ``qth_dac`` at codes 0 and 63 with a copy of C_q charged by a known current. The
testbench writes them to ``knitag.params`` in its run folder (``make model-params`` keeps a copy in
``model/params``), then runs the transistor channel and the model on the same frames at 1 and 5 pe at the
transistors' DELAY code. The held amplitude, each peak from its own frame's baseline, agrees within:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 pe
     - 5 pe
     - Shaper fit residual
   * - tt
     - 0.23%
     - 0.10%
     - 0.18% of the peak
   * - ss_cold
     - 0.22%
     - 0.19%
     - 0.15% of the peak
   * - ff_hot
     - 0.05%
     - 0.17%
     - 0.21% of the peak

The limit is 2%. The fitted poles are an equivalent set for the pulse and not the component values, because
the pole-zero network loads the first biquad. ``make records`` runs the threshold, hit-probability and
held-peak records above on the kept parameters. The records and plots above were run
again (``make plots``) on the parameters kept now, which ``make model-params`` extracted with KLU on the
circuits of the charge threshold mode.

Sequencer
---------

The sequencer is checked by a self-checking testbench around itself and the model at typical (``logic``,
sign-off run): 336 frames and 6,779 checks with 0 failures, covering random charges with seed 1, SYNC at eight
phases and 50 ns to 1.5 us wide, SYNC around the re-arm, TEST asserted and released mid-frame, DELAY at 0, 3,
4, 32 and 63, and reset mid-frame. Its reset test finds no unknown output. The DELAY register and the five
phase registers take their clock through two of the kit's latch clock gates (sg13g2_lgcp_1), which pass an
edge only at cycle 0, on the few cycles at which a phase moves and in test mode. The routed sequencer, from the
stock OpenROAD flow for ihp-sg13g2, meets timing with a 5% derate:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner (1.08 V, 125 C)
     - Fast corner (1.32 V, -40 C)
   * - worst setup or recovery slack
     - 8.407 ns
     - 9.191 ns
   * - worst hold or removal slack
     - 0.347 ns
     - 0.118 ns

Detailed routing, the antenna check, the flow's KLayout DRC and the slew, capacitance and fanout checks leave
no violation (flow testbench, ``make flow``). The KLayout deck's global density rules are left to the chip's
fill and are not counted.

Auto-zero core
--------------

The AZ hold, threshold summing, peak hold and comparator are drawn by ``layout/tag_core.py`` with the kit's
PCells. Both holds are 2 pF cap_cmim, side by side with equal surroundings, and each feeds a constant-current
PMOS follower, so the comparator's NMOS preamplifier pair, a common-centroid quad with dummy ends, never loads a
floating plate. A PMOS-input regenerative latch and a NAND latch follow. The AZ capacitor's bottom plate is a
port (AZ_BOT) with a switch to VTH on th_sel and one to AVSS on a phase of its own (bot_ground), so that
``qth_dac`` can drive it in QTH mode. A grounded TopMetal1 strip between the two plates and the ordering of the
channel tracks keep SH, HOLD_PK and the peak follower's source off AZ_TOP, which took the droop at 5 pe from
0.76 to 1.10 mV down to 0.21 to 0.29 mV. The core is clean in the kit's DRC deck and matches its schematic in
LVS (sign-off run of ``tag_core``).

.. image:: tag_core_layout.png
   :alt: Layout of tag_core
