Design review findings
======================

The plan of the channel was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through the plan by hand, and each fault they could show is listed below with its failing case,
its severity, the fix taken into the architecture, and the testbench or run that now covers it. A second review
of the plan added cases R1 to R4. Where no test covers a finding yet, the table says so and the item stands in
``signoff/pending``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - S1
     - With the gain of about 10 placed right after the CR high-pass, that node rose 1.6 to 2.1 V at 5 pe and
       clipped at ss, -20 C, 3.0 V, so the held 5 pe peak was 3% to 11% low.
     - The real pole with the gain is the last stage, after the two unity-gain biquads.
     - ``inl`` at every corner (row ``inl``), and ``make crossings`` at ss, -20 C, 3.0 V with bcs passives and at
       ss, -20 C, 3.6 V (INL 0.044% and 0.055%).
   * - S2
     - VCM at 1.2 V against VBL at 1.0 V drove DC through the pole-zero network and lifted the baseline to
       1.36 V at ss_cold, putting the 5 pe peak outside the hold switches' range.
     - VCM and VBL come from one reference branch at one DC level.
     - ``frames`` prints the shaper baseline (project row ``shaper_baseline``, 0.9 to 1.1 V), and ``inl`` at
       every corner.
   * - S3
     - A 100 uA probe buffer could not reach 60 degrees into 10 pF at ff_hot with enough bandwidth for the
       peak time.
     - 200 to 300 uA when on, GBW of at least 12 MHz, and the DELAY procedure subtracts the buffer's delay.
     - ``stability`` (probe loop into 10 pF) and ``probe`` at every corner.
   * - S4
     - The VCM reference, amplified by 1 + Cin/Cf, was missing from the noise budget and alone exceeded it
       once the auto-zero sample was added.
     - VCM passes an rhigh and cap_cmim low-pass below 5 kHz, and every source has a budget line.
     - ``noise`` at every corner. The share of each source is not printed yet, because ngspice's per-device
       terms for the kit's devices do not add up to the total, and it stands in the pending list.
   * - S5
     - The comparator's gate capacitance on the AZ top plate gave alpha = 0.952, so the threshold was 0.014 pe
       low at typical and the error reached -0.081 pe at ff_hot.
     - The VTH scale k_th = 200 mV / alpha is fixed at typical and printed in the datasheet, with equal
       parasitics on both top plates.
     - ``threshold`` at every corner with 16 mismatch samples. ``core`` prints alpha on the extracted core at
       every corner (0.944 at tt, 0.938 to 0.948 over the corners), and the VTH scale uses 0.945.
   * - S6
     - A pulse above about 14 pe saturated the CSA for up to 10 us, so the next one or two frames held their
       baseline and peak on a railed output and read no hit.
     - A pulse of up to 100 pe must leave the next frame deciding correctly, with a clamp across Cf if needed.
     - ``overload`` at every corner (project row ``overload``): 20, 50 and 100 pe, each followed by 0.45 pe and
       0.15 pe, and a 0.15 pe frame right after 100 pe, with the sequencer in the loop.
   * - S7
     - SYNC sampled as a level lost short pulses between clock edges, and a SYNC held high past the sequence
       started a second frame on the previous tail.
     - Cycle 0 is the synchronised rising edge, SYNC is at least 50 ns, and SYNC is re-armed at cycle 120
       (cycle 150 since finding Q3).
     - The sequencer test (50 ns SYNC at two phases, 50% and 90% duty, spurious SYNC 1.5 us after a hit), and
       ``logic`` around the model (SYNC at eight phases, 50 ns to 1.5 us wide, SYNC seen at cycle 149 ignored and
       SYNC 3.75 us after the last taken; row ``logic_bench``).
   * - S8
     - Five real 240 ns poles left 0.32% of a 5 pe pulse at the next baseline hold at ss_cold, raising the
       threshold by 0.016 pe.
     - Near-Gaussian complex poles, with the tail under 0.05% of the peak 4 us later.
     - The tail figure of ``inl`` at every corner (project row ``tail``), and the crossing runs.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - M1
     - A 25 ns miss of the peak hold costs 0.16% to 0.32% of the peak, and rounding, SYNC phase and the probe
       delay could add up to 60 ns.
     - The DELAY formula subtracts the probe delay and the latency L centres the hold.
     - ``probe`` prints the DELAY code and the hold's timing error (project row ``hold_timing``).
   * - M2
     - Releasing TEST at cycle 30 of a 1 pe frame held the baseline on the pulse.
     - TEST takes effect only while the sequencer is idle and armed.
     - The sequencer test (TEST released mid-frame, TEST asserted during a frame), and ``logic`` (TEST pulse
       inside a frame, TEST raised at cycle 10, TEST released during a pulse; row ``logic_bench``).
   * - M3
     - A spurious SYNC 1.5 us after a hit was accepted at cycle D + 6 and overwrote the hit.
     - SYNC is re-armed at cycle 120 (cycle 150 since finding Q3).
     - The sequencer test (spurious SYNC), and ``logic`` (SYNC at cycle 139 and at cycle D; row ``logic_bench``).
   * - M4
     - An error before auto-zero of about 0.3 pe could not be shown by a bisection over 0.1 to 0.5 pe.
     - The error before auto-zero is computed from the held baseline's departure from VBL, divided by the gain.
     - ``threshold`` prints ``error_before_az_pe``.
   * - M5
     - An rhigh resistor in the high-pass time constant moved it 3% to 5% against the rppd low-pass poles.
     - Every ratio-setting resistor is rppd.
     - ``inl`` and ``threshold`` at every corner, and ``make crossings`` with ss, ff and tt transistors against
       wcs and bcs passives.
   * - M6
     - The CSA loaded by the pole-zero network has 46 to 52 dB of gain, so its decay is about 3% longer than
       Rpz Cpz and the next baseline drifts about 1 mV after 5 pe.
     - The CSA gain is stated with its real load, and the pole-zero is matched to the loaded decay.
     - The tail figure of ``inl``.
   * - M7
     - An unbuffered VBL took 0.4 to 1.6 pC from Rp on each 5 pe pulse and bounced by 21 to 160 mV.
     - VBL is buffered so that it moves under 1 mV between the baseline and the peak hold.
     - ``frames`` prints the VBL movement (project row ``vbl_movement``).
   * - M8
     - Bias lines, the last stage and a VBL buffer brought the real total to 1.75 to 1.98 mW.
     - The budget is re-tallied at 465 uA.
     - ``power`` prints each supply's current.
   * - M9
     - The threshold row with a planted fault and the extracted core came to about 18 minutes on 8 cores.
     - Planted faults aim at short testbenches.
     - The sign-off run time printed by every CI run.
   * - M10
     - The CSA input charges to VCM through Rf for about 15 us after power-up.
     - The datasheet asks for RST_N to be held after AVDD rises.
     - ``power_up`` at every corner with DVDD first and DVDD last (project row ``power_up``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R1
     - No row holds the extracted tag_core to the threshold limit, so 10 fF from the strobe wiring to the AZ top
       plate (0.08 pe) would pass on the schematic.
     - tag_core gets a configuration of kind analog whose testbench runs the whole-channel threshold
       measurement on the extracted netlist at the same corners, samples and limit.
     - ``threshold`` runs on the extracted core in the channel at 16 samples a corner (row ``threshold_error``),
       and the configuration ``tag_core`` (kind analog) runs ``core`` on the extracted core alone at the same
       corners and samples (row ``core_threshold_error``), with its strobe and phase wiring extracted.
   * - R2
     - The last stage gains a VBL movement by about 8, so 1 mV at VBL between the two holds is 6 mV at SH
       (0.03 pe), and single frames from the operating point never show it.
     - The 1 mV limit applies to the movement at SH, so VBL must stay within about 0.12 mV, and every measured
       frame of the threshold testbench follows a 5 pe frame.
     - ``threshold`` (5 pe frame ahead of each measured frame). ``frames`` prints the VBL movement and its image
       at SH (project rows ``vbl_movement`` and ``vbl_at_sh``), both met at every corner and crossing.
   * - R3
     - The VCM low-pass has a time constant of 32 us or more, so a 20 us reset leaves VCM and the CSA output
       drifting by about 0.06 pe between the holds of the first frames.
     - The reset time is derived from the VCM filter at its slowest corner (about ten time constants) and
       stated in the datasheet. The power-up testbench starts its first judged frame there.
     - ``vcm_filter`` measures the filter time constant at every corner (project row ``reset_time``), and
       ``power_up`` starts its first judged frame after the reset time that the datasheet gives.
   * - R4
     - Probe and model errors had only an upper limit, so a probe 5% low printed -5 and passed.
     - The probe figures are magnitudes, each peak taken from its own baseline.
     - ``probe`` prints magnitudes. ``model`` prints the magnitude of the held amplitude's error at 1 pe and at
       5 pe, each amplitude from its own frame's held baseline (row ``model_agreement`` at every corner).

Design findings
---------------

Found while the channel was designed, after the reviews of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - D1
     - The comparator's PMOS pair sat on the floating AZ top plate. While the peak hold tracked a 5 pe pulse,
       the fully steered 20 uA tail asked its 120 kOhm loads for 2.4 V, the AZ-side device left saturation, the
       common source rose from 1.57 V to 2.42 V and the held baseline moved 168 mV between its sample and the
       decision at 85 C (10 mV at 0.35 pe). Severity: serious, because the droop limit is 2 mV.
     - Constant-current PMOS followers buffer both holds, and an NMOS pair behind them does the steering, so
       no node coupled to a top plate depends on the comparison.
     - ``droop`` at every corner with frames at 0, 0.35 and 5 pe at VTH = 0 (row ``droop``).
   * - D2
     - With the preamplifier outputs 1.1 V below AVDD, the NMOS latch inputs ran in triode during regeneration,
       and 3 of 16 threshold samples at tt decided against a 0.3 V preamplifier difference (-0.10 pe).
     - The latch is mirrored to PMOS inputs, whose gate drive is the load drop whatever the supply.
     - ``threshold`` at 16 samples a corner (row ``threshold_error``) and ``core`` (row
       ``core_threshold_error``).
   * - D3
     - A SYNC exactly 3.000 us after the last one was ignored at every phase, because the edge that sees it at
       cycle 120 still found the frame running. A laser at 333 kHz would have lost every other frame. Found by
       the logic testbench around the model.
     - A SYNC seen at cycle 120 is taken, so SYNC edges 3 us apart are all taken.
     - ``logic`` (SYNC 3 us after the last at three phases, SYNC seen at cycle 119 ignored at three phases; row
       ``logic_bench``).

Review of the pile-up, power and charge threshold sections
-----------------------------------------------------------

The plan's sections on the charge threshold mode, on pile-up at the shortest SYNC period and on power with the
sequencer were read against the specification and the rest of the plan by one reviewer with no part in them, by
hand calculation. Findings Q1, Q2 and Q5 concern the charge threshold mode and are covered by the runs named
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - A comparator preamplifier gated by th_sel would be off in the charge threshold mode, where th_sel stays
       low, so HIT would follow the latch's own offset in every frame.
     - The preamplifier, if gated, gets a phase of its own from the re-arm to after the strobe, in both modes,
       and the followers stay on.
     - The preamplifier is not gated in this design, so it is on at every strobe in both modes. ``frames_qth``
       decides the eight frames of ``frames`` in QTH mode at code 15 at every corner with the sequencer in
       d_cosim (project row ``function_qth``), and ``logic`` checks at every strobe in QTH mode that the
       model's comparator decides from its inputs, a check that a copy with the enable tied to th_sel failed
       73 times.
   * - Q2
     - With C_q from AZ_BOT to AVSS, about 15% of the step-setting capacitance was not cap_cmim, so the charge
       threshold moved +4.2% and -4.7% over the corners against 1.5% in its budget.
     - An integrator with C_q in its feedback drives the bottom plate, and the reference chain is sized for 1%
       at 3 sigma.
     - ``qth`` at codes 5, 15 and 50 at every corner, with four mismatch samples a corner at code 15 (project
       rows ``qth_code5``, ``qth_code15`` and ``qth_code50``, within 0.03 pe plus 3% of the programmed charge),
       ``qth`` at two of the six crossings (ff_hot_3v0 and ss_cold_3v6; the other four were not run), and ``qth_dac`` with four mismatch samples a corner
       for the unit against its design value (project row ``qth_dac_ratio``, within 1%).
   * - Q3
     - At a 3 us SYNC period the shaper output at ss_cold still sat 7.95 mV above its baseline after 5 pe and
       30.3 mV after 20 pe when the next baseline was held, so frames at 0.33 to 0.36 pe read no hit (3 wrong
       decisions). The tail is the shaper's own pulse response, 21% slower at ss_cold, and not the CSA's clamp.
     - SYNC is re-armed at cycle 150, so the shortest period is 3.75 us, and a 4 us SYNC is still taken at any
       phase.
     - ``pileup`` at every corner (project row ``pileup``): 0.36 and 0.25 pe after 5 pe and 20 pe frames and
       0.45 pe after 100 pe, SYNC every 3.75 us, with the sequencer in the loop. It prints the shift of the
       next frame after 5, 20 and 100 pe. The sequencer test and ``logic`` check both sides of the re-arm.
   * - Q4
     - Gating tag_core and the idle counter could save at most about 0.1 mW, while the channel with its
       sequencer drew an estimated 2.010 mW at typical.
     - Static cuts: the CSA's input pair from 100 to 40 uA, its folding sinks from 60 to 30 uA, the opamps'
       bias lines from 10 and 20 uA to 2.5 and 5 uA, and a VBL buffer of 95 uA. The sequencer's DELAY and
       phase registers take a gated clock.
     - ``power`` at typical (project row ``power_analog``, at most 1.70 mW) and the flow testbench's power of
       the routed sequencer on a frame workload (project row ``sequencer_power``, at most 0.10 mW), with
       ``noise`` and ``stability`` at every corner and the crossings rerun.
   * - Q5
     - A step that added AZ_BOT as a port of tag_core without redrawing it would break LVS of the
       configuration ``tag_core`` and every channel testbench on the extracted core.
     - The step that changes tag_core's schematic updates ``layout/tag_core.py`` too.
     - The port and the bot_ground switch were added to the schematic and to ``layout/tag_core.py`` in one
       commit. The sign-off run of ``tag_core`` (DRC, LVS with 16 ports, extraction and the core row) and every
       channel testbench of the sign-off run of ``knitag`` on the extracted core cover it.
   * - Q6
     - A case run found the qth_dac integrator in reset, driving the tracking AZ capacitor, at 49 degrees at
       ff_hot, a loop no testbench opened.
     - Miller capacitor 20 um square, nulling resistor 36 kOhm.
     - ``stability``, three qth_dac loops at every corner.

Review of the drawn DAC, the fixed offset and the start after reset
-------------------------------------------------------------------

The plan's sections on the fixed offset of the charge threshold, on the charge threshold after reset and test
mode, and on drawing ``qth_dac`` and ``csa`` were read by one reviewer with no part in them, against the
specification, the plan and the built cells, by hand calculation. L6 came from a case run on the built channel.
None of these parts is built yet, so each finding stands in ``signoff/pending`` under the key named below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - L1
     - Magic extracts every finger, so the DAC's 110 units with their cascodes and dummies would come to about
       220 devices against the 14 instances the channel simulates now, about 10 minutes more sign-off on
       8 cores.
     - The channel simulates the project's own extraction of the DAC, with parallel devices of equal terminals
       and sizes merged into one instance and every net capacitance kept. The block's own configuration
       simulates Magic's netlist.
     - Not yet (``qth_dac_drawn``). To be covered by one ``threshold`` sample's run time before and after, and
       the sign-off time that ``.ci/run`` prints.
   * - L2
     - Rf drawn in rhigh fails LVS, and moved to rhigh in the schematic its temperature coefficient splits
       Rf Cf from Rpz Cpz by 12% at -20 C and 14% at 85 C, a tail of about 1.5% against the 0.05% row. About
       5 fF across Cf uses most of the tail row's margin at tt.
     - Rf is drawn as the schematic's rppd serpentine with dummy ends, and Cpz is matched again to the
       extracted decay.
     - Not yet (``csa_drawn``). To be covered by the tail row of ``inl`` on the extracted CSA at every corner.
   * - L3
     - Code 50 less code 5 already reads +0.006, +0.003 and +0.012 pe at tt, ss_cold and ff_hot, so removing
       exactly the 0.8 units of fixed offset would leave code 50 at +0.013 pe at ff_hot. Holding AZ_BOT from
       VCM through a switch would move the integrator's offset (about 1.6 mV at one sigma) from the baseline
       into the step, 0.023 pe at 3 sigma.
     - The repair is judged by the intercept of a line through codes 5, 15 and 50 (under 0.005 pe at every
       corner), and a stiff hold of the plate comes from the integrator's own output.
     - Not yet (``qth_offset``). To be covered by ``qth`` at its three codes at every corner.
   * - L4
     - The unit is trimmed by the diode width (0.98157 um, off the 5 nm grid and 1.9% from the 1 um bit
       units), so an array of identical units fails LVS, and 1 um diodes move the unit by 2.2%.
     - All 110 units are 1 um, and the unit is trimmed by the side of C_q (about 0.03% a grid step).
     - Not yet (``qth_dac_drawn``). To be covered by ``qth_dac_ratio`` and the DAC's own configuration on its
       extraction.
   * - L5
     - The lock check asks every configuration to include the locked limits file of its name, and a block's
       configuration cannot take its corners from the channel's file without its rows.
     - The lock holds ``qth_dac.limits.toml`` and ``csa.limits.toml`` with kind, kit and corners, and the
       project copies them. Each block's row is the project's, in its own configuration.
     - Not yet (``qth_dac_drawn`` and ``csa_drawn``). To be covered by the sign-off run of each configuration.
   * - L6
     - With QMODE high through reset, the DAC and integrator start when RST_N rises and reach VCM about 5 us
       later. In scratch runs of the channel fixture (schematic blocks with the extracted core) the second
       frame after RST_N missed a 1 pe pulse at tt and ss_cold, with a step of about 1 V at the AZ top plate.
       ``frames_qth`` cannot show it, because its first normal frame is 0 pe.
     - Not built in the circuit. The datasheet asks for 0.4 ms after RST_N rises, or after the mode changes,
       before the QTH decisions count.
     - Not yet (``qth_after_reset``). To be covered by ``power_up`` in QTH mode in both supply orders and a
       first normal frame above the threshold in ``frames_qth``.
