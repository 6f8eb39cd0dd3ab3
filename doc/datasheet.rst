Knitag datasheet
================

Knitag is one hit-tagging channel of a multi-anode photomultiplier readout chip in IHP SG13G2. On every
laser shot it integrates the anode charge, shapes it into a semi-Gaussian pulse that peaks about 1 us later,
and tells you whether the held peak exceeds the held baseline plus the threshold that you program on VTH. The
baseline is sampled on every frame at the SYNC edge, before the pulse rises, so the offsets of the
preamplifier and shaper cancel without per-chip tuning.

Every figure in this datasheet comes from the schematic, simulated in ngspice with the kit's device models,
estimated wire loads and no extracted layout. The run that made each figure is named beside it. No figure
comes from the real-number model yet, because the model is not built.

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

The threshold scale is k_th = 200 mV / alpha, with alpha = 0.952 fixed at the typical corner, so
k_th = 210 mV/pe and a 0.3 pe threshold is VTH = 63.0 mV. Keep VTH on a low-impedance source (the testbenches
use 200 Ohm and 10 pF at the pin), because the AZ capacitor's 2 pF is switched onto it at cycle 1.

Power-up and reset
------------------

VCM and VBL are filtered by rhigh and cap_cmim low-pass sections of about 60 us at typical and 83 us at the
slow corner (rhigh +25%, cap_cmim +10%). You must hold RST_N low for at least 1 ms after AVDD reaches 3.0 V,
which is ten time constants at the slow corner, so that the baseline no longer drifts between the two holds
of the first frame. No testbench checks power-up yet.

Tester procedure
----------------

The DELAY code places the peak hold on the peak of the shaped pulse at your part's own speed:

1. Hold TEST high while the sequencer is idle. Both holds then track, HIT is low and PROBE copies the peak
   hold node.
2. Inject a pulse of about 2 pe 20 ns after a SYNC edge and measure the peak time t_peak of PROBE after that
   SYNC edge.
3. Set DELAY = round((t_peak - t_probe) / 25 ns) - L, with t_probe = 10 ns (the probe buffer's delay, 8.7 ns
   measured at typical by the probe testbench) and L = 3 cycles of SYNC latency.
4. Release TEST. It takes effect when the sequencer is idle.

Every testbench that needs a DELAY code runs this procedure first at its own corner. At typical it gives
DELAY = 35.

Results
-------

See the results table in the README, which names the run behind each figure. The figures that miss a limit,
and the parts not built yet, are listed in ``signoff/pending``.
