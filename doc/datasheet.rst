Knitag datasheet
================

Knitag is one hit-tagging channel of a multi-anode photomultiplier readout chip in IHP SG13G2. On every
laser shot it integrates the anode charge, shapes it into a semi-Gaussian pulse that peaks about 1 us later,
and tells you whether the held peak exceeds the held baseline plus the threshold that you program on VTH. The
baseline is sampled on every frame at the SYNC edge, before the pulse rises, so the offsets of the
preamplifier and shaper cancel without per-chip tuning.

Every figure in this datasheet comes from ngspice with the kit's device models. The auto-zero core
(``tag_core``) is drawn, and its figures come from its extracted layout (capacitance only). The other blocks are
simulated from their schematics with estimated wire loads. The run that made each figure is named beside it. No
figure comes from the real-number model yet, because the model is not built.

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
     - Bias reference, 10 uA into the pin.
   * - PROBE
     - analog
     - Peak-hold node in test mode, for a 10 pF tester input.
   * - CLK, RST_N, SYNC, TEST
     - DVDD
     - 40 MHz clock, active-low reset, laser SYNC (rising edge, high for at least 50 ns), test mode.
   * - DELAY[5:0]
     - DVDD
     - Peak-hold delay in clock cycles, set by the tester procedure below.
   * - HIT
     - DVDD
     - Decision of the last frame, registered, valid until the next decision.
   * - AVDD, AVSS, DVDD, DVSS
     - supply
     - 3.3 V (3.0 to 3.6 V) analog, 1.2 V (1.08 to 1.32 V) logic.

Operation
---------

SYNC passes two synchronising flip-flops, and cycle 0 is the clock edge that sees its rising edge, two to
three cycles after the SYNC edge. The sequencer then runs the frame below, in clock cycles from cycle 0, with
D = max(DELAY, 4).

.. list-table::
   :header-rows: 1

   * - Cycle
     - Action
   * - 0
     - The baseline is held on the AZ capacitor and DELAY is registered.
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
   * - 120
     - SYNC is armed again, so a SYNC edge earlier than 3 us after the last one is ignored.

The threshold scale is k_th = 200 mV / alpha, with alpha = 0.945 fixed at the typical corner, so
k_th = 211.6 mV/pe and a 0.3 pe threshold is VTH = 63.5 mV. Alpha on the extracted core reads 0.944 at tt and
0.938 to 0.949 over the corners and mismatch samples (``core`` testbench in ``signoff run signoff/tag_core.toml``).
Keep VTH on a low-impedance source (the testbenches use 200 Ohm and 10 pF at the pin), because the AZ capacitor's
2 pF is switched onto it at cycle 1.

Overload
--------

A pulse of up to 100 pe is decided as a hit and leaves the next frame deciding correctly.
A PMOS clamp across the CSA feedback capacitor opens beyond about 11 pe and returns the CSA input to VCM within
1 us of a 100 pe pulse. The ``overload`` testbench checks 20, 50 and 100 pe frames, each followed by 0.45 pe
and 0.15 pe, and a 0.15 pe frame right after 100 pe, at tt, ss_cold and ff_hot (schematic,
``signoff sim signoff/knitag.toml overload --corner tt``, and the same at ss_cold and ff_hot).

Power-up and reset
------------------

You must hold RST_N low until 1.1 ms after AVDD reaches 3.0 V. Ten time constants of the VCM and VBLREF
low-passes at the slow corner come to 1.02 ms, and 1.1 ms rounds that up, so that the baseline no longer
drifts between the two holds of a frame. DVDD must be inside its range before RST_N rises, and either supply
can come up first. CLK need not run while RST_N is low, because the sequencer is held in asynchronous reset.
The first SYNC edge can come 300 ns after RST_N rises, and that first frame is the one in which you run the
tester procedure below.

Both low-passes are an rhigh resistor (0.5 um wide, 2028.5 um long with its 14 bends) into 6,667 um2 of
cap_cmim. At the slow corner (ss, 3.0 V, -20 C, rhigh and cap_cmim wcs) the resistor is 1700 ohm/sq times
2028.5 um / 0.42 um of effective width, raised by 11.3% at -20 C through its -2300 ppm/K coefficient, which
gives 9.14 MOhm, and the capacitor is 11.0 pF, so the schematic values give 100.6 us. With the gates of the
CSA and the VBL buffer on them, the two sections read as follows (schematic, ``signoff sim signoff/knitag.toml
vcm_filter --corner ss_cold,tt,ff_hot``).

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
the next frame on at tt, ss_cold and ff_hot (schematic,
``signoff sim signoff/knitag.toml power_up --corner tt``, and the same at ss_cold and ff_hot).

Tester procedure
----------------

The DELAY code places the peak hold on the peak of the shaped pulse at your part's own speed:

1. Hold TEST high while the sequencer is idle. Both holds then track, HIT is low and PROBE copies the peak
   hold node.
2. Inject a pulse of about 2 pe 20 ns after a SYNC edge and measure the peak time t_peak of PROBE after that
   SYNC edge.
3. Set DELAY = round((t_peak - t_probe) / 25 ns) - L, with t_probe = 10 ns (the probe buffer's delay, 9.3 ns
   measured at typical by the probe testbench) and L = 3 cycles of SYNC latency.
4. Release TEST. It takes effect when the sequencer is idle.

Every testbench that needs a DELAY code runs this procedure first at its own corner. At typical it gives
DELAY = 32.

Auto-zero core
--------------

The AZ hold, threshold summing, peak hold and comparator are drawn by ``layout/tag_core.py`` with the kit's
PCells. The core is 85.5 um by 172.4 um (14,743 um2 from the layout check of ``signoff run
signoff/tag_core.toml``). Both holds are 2 pF cap_cmim, side by side with equal surroundings, and each feeds a
constant-current PMOS follower, so the comparator's NMOS preamplifier pair, a common-centroid quad with dummy
ends, never loads a floating plate. A PMOS-input regenerative latch and a NAND latch follow.

.. image:: tag_core_layout.png
   :alt: Layout of tag_core

Results
-------

See the results table in the README, which names the run behind each figure. The figures that miss a limit,
and the parts not built yet, are listed in ``signoff/pending``.
