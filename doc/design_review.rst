Design review
=============

Findings R1 to R12 come from a review of the front end's architecture before design started, in which concrete cases were worked through at the worst corner with ngspice probes and hand calculations. Findings S1 to S5 come from a second reading of the architecture and the specification, in which nothing was simulated. Findings T1 to T5 come from a review of the revised offset loop and detector bias after the first detector layout, with short ngspice probes and a discrete-time model of the loop. Of these only S2 could be simulated here so far, on the detector alone, and the other four concern parts that are not built yet. Findings U1 to U5 come from a review of the third revision after the detector sizer landed, with five short ngspice probes of the extracted detector and a discrete-time model of the loop. The table keeps each failing case, its severity, the fix (or the reason for none) and the test or run that covers it. Where the covering part is not built yet, the row names its entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With A_OF tied to the A1 loads, A1 sees the whole detector offset. Two microamperes of A_OF covered ±18 mV (ss_cold) to ±30 mV (ff_hot) at ``det`` against a mismatch sigma of 11 mV to 13 mV, and 5 of 40 samples at tt clipped the chain.
     - breaks the offset row and the ``loop_open`` fault
     - A_OF drains go to ``det`` and ``ref``. The range, A_OF tail current times R_L, must cover ±60 mV at ss_cold (about 3 µA at tt). A_OF is source-degenerated for noise.
     - The loop's sizing at 652e001 on the branch offset-loop gives A_OF a range of 68.3 mV at ss_cold and refuses a range under 60 mV (test ``loop-refusals-range`` of ``tests/loop.test``). The loop is not yet in the cell (Runs, section Offset loop study), so ``todo:offset-loop`` and ``wakeup_fe:spec:offset`` hold it.
   * - R2
     - The first probe read its input at half the real power and overstated responsivity 2 to 2.6 times. The 10 µm / 0.5 µm pair gave 971 V/W at ff_hot.
     - breaks responsivity at ff_hot
     - Four 100 µm / 0.5 µm detector and replica devices. The rx bench drives the available power from two 50 Ω halves and prints the power delivered into the terminations (``pin_nw``).
     - rx bench and the input_power row at all five corners after extraction. The CI run at a2f5abc gave 2225 V/W at ff_hot to 4870 V/W at ss_cold, with 99.3 nW to 99.5 nW delivered (Runs, section CI run at a2f5abc). The tables' g_m2nd is held within 10 % of a second difference of a fine ngspice sweep by the tests ``gmid-gm2-nmos`` and ``gmid-gm2-pmos`` (0.1 % and 0.2 % in the CI run at c8cb63b, Runs, section gm/ID tables at c8cb63b). The square law of ``lib/wake/link.tcl``, with g_m2nd from a second difference at the detector's own operating point, predicted 3051 V/W against 3052 V/W from the rx bench on the schematic at tt in the test ``link-square-law-rx-tt`` (Runs, section NEP and sensitivity at 3eb6a15). The detector sizer predicts the responsivity per corner from the same square law, with the transimpedance from the pair's drains to ``det``. ``tests/detector.test`` holds its prediction at tt within 10 % of the rx bench on the schematic (+0.4 % in the CI run at 2cb8dbe), and the spec row responsivity_model holds the extracted cell within ±25 % of it at every corner (-2.2 % at ss_cold to +4.8 % at ff_hot in the CI run at 2cb8dbe, Runs, section Sized detector at 2cb8dbe).
   * - R3
     - Responsivity taken from v(``det``) − v(``ref``) falls under a carrier and reads negative.
     - breaks responsivity and responsivity_model
     - Responsivity is the rise of v(``ref``) − v(``det``). The rx bench repeats the run with the carrier off and prints ``responsivity_off_vpw``, which the project's carrier_off row holds within ±10 V/W.
     - rx bench and the carrier_off row. The CI run at a2f5abc gave at most 2.7e-5 V/W. The rx post script fails on a responsivity that is not positive, which the tests ``link-post-fails-negative`` (-1690 V/W) and ``link-post-fails-zero`` hold.
   * - R4
     - A PTAT bias over rhigh spreads every current from 0.53 to 1.82 times its tt value, which moved the supply current to 64 µA and f_HP to 4.0 kHz at ff_hot.
     - breaks current_low, weakens wake
     - Current is budgeted at ff_hot. f_HP must lie between 0.5 kHz and 2.1 kHz at every corner, near 1.1 kHz at tt.
     - current rows at all five corners, ``todo:sizer`` and ``todo:bias-core``. In the CI run at a2f5abc the detector alone drew 13.8 µA (ss_cold) to 45.1 µA (ff_hot).
   * - R5
     - A minimum NMOS leaks 1.6 nA at zero gate voltage at ff_hot, so the integrator's 57 pA NMOS divider branch carried 1.63 nA and opened the loop.
     - breaks offset at ff_hot
     - Division only in PMOS mirrors, every NMOS at 20 nA or more at ff_hot, diode-connected devices at 4 U_T or more. A switched-capacitor integrator is the fallback.
     - The loop's sizing at 652e001 on the branch offset-loop reports the leakage of the integrator's input switches and of the hold switches at ff_hot from operating points of one switch of each kind, 153 fA for the three input switches (0.62 of what one transfer corrects for a tenth of V_th), and refuses an NMOS branch under 20 nA at ff_hot (the least, the amplifier's first-stage loads, carries 211 nA). The tables carry ``ioff_a_per_um``, whose test ``gmid-leakage`` holds it within 10 % of an operating point at ff, 85 °C. ``todo:offset-loop``.
   * - R6
     - ``settle`` held for 256 clock cycles could move the integrator by only 102 mV, and a -30 mV sample settled after 2.8 ms.
     - breaks startup for tail samples
     - The settle length follows from the range, G_OF and the boosted slew rate at ss_cold with a factor of 2. The early end once ``dout`` had toggled (S5) was dropped after U4, and ``settle`` now ends by its count alone.
     - The discrete loop of ``lib/wake/loop.tcl`` counts the settle periods with the low-gain output clipped, checked against a hand count in ``tests/loop.test``. In the sizing at 652e001 on the branch offset-loop it gives 39 (ff_cold) to 61 (ss_hot) periods for 30 mV, where the schematic took about 60 to 70 (Runs, section Offset loop study). ``todo:startup``, ``todo:correlator``, ``todo:offset-loop``.
   * - R7
     - A1's drain-source voltage fell to 91 mV at ff_hot (30 mV with A_OF in its loads) and its gain to 4.3, which a 0.75 V to 0.95 V window rule missed.
     - weakens chain gain at hot corners
     - Every pair and tail keeps 4 U_T or more at every corner, shown in the sizer's headroom table. The gain is spread over four stages.
     - The chain's sizer refuses a candidate whose pair, cascode or tail falls under 4 U_T (or its v_dsat) at any corner, with the whole offset-loop tail on one detector load, and the report prints the table. The test ``chain-headroom-ff_hot`` holds its 17 entries within 10 % of an operating point of the schematic at ff_hot with that tail drawn from ``det`` and ``ref``, the worst at -5.0 %. The sizer predicts 16.90 dB for A1 at tt against 16.93 dB on the schematic in ``chain-stages-tt``, and the extracted chain gave 62.03 dB at ff_hot in the CI run at d06659a (Runs, section CI run at d06659a).
   * - R8
     - The -40 dBm step at ``det`` was 0.175 mV at tt and 0.097 mV at ff_hot, so a threshold of 0.1 mV at ``det`` exceeded half the step and the latch saw only 3 to 4 times its offset.
     - breaks wake
     - The threshold is set at the latch input (V_th = 30 mV), δ = V_th / A stays below s/2 at every corner, and the chain gain is at least 60 dB at the worst corner.
     - The chain's sizer refuses a chain under 60 dB at any corner (tests ``chain-refusals-gain_under`` to ``chain-refusals-gain_least_exchanged``), and its gain is held within 10 % of ac runs of the schematic at tt and ff_hot (``chain-gain-tt``, ``chain-gain-ff_hot``). The own row chain_gain holds the extracted cell at 60 dB or more at every corner, 60.14 dB (ss_hot) to 72.63 dB (ff_cold) in the CI run at d06659a. The threshold and δ wait for the offset loop (``todo:offset-loop``, ``wakeup_fe:spec:wake``).
   * - R9
     - A co-simulation at 245 MHz takes 18 minutes, and four of them with settling exceed the CI time limit on two cores.
     - breaks the CI time limit
     - The co-simulations run at 24.5 MHz. The rx bench prints the responsivity at 24.5 MHz (``responsivity_short_vpw``) beside the one at 2.45 GHz, and each issue records the measured CI time.
     - rx bench and the short_form row, and the CI time of each issue. The CI run at a2f5abc gave the short form within 0.4 % at every corner and took 3.9 min on 8 cores. The rx bench now holds one 2.45 GHz transient of 110 ns per corner under the KLU solver, which gave every figure of the two 500 ns transients of dbee75c within 0.011 % (Runs, sections Short carrier burst and Solver levers of the rx bench). The CI run at 87380d4 took 6.8 min of wall time and 33.4 CPU minutes on 8 cores, with the spec check at 63 s and the faults at 114 s, against 41.9 min and 148 CPU minutes at dbee75c (Runs, section CI runs at 87380d4 and 44ea073). With the chain on ``det`` and ``ref`` the rx bench runs the short form first and starts a 100 ns burst at 2.45 GHz from the short form's rise (Runs, section Carrier preset), and the CI run at d06659a took 15.3 min of wall time and 63.9 CPU minutes on 8 cores, with the short form within 0.32 % to 1.00 % of the 2.45 GHz responsivity (Runs, section CI run at d06659a).
   * - R10
     - Flicker noise dominates NEP at the low end of the band. The stretch sensitivity needs about 38 µA per pair, while the 50 µA stretch current needs 27 µA or less in all at tt.
     - breaks the stretch rows
     - Flicker is part of the NEP budget, and the sizer reports NEP against current. Both stretch rows stay printed with their best figures.
     - The rx bench prints ``nep_pw`` and ``sensitivity_dbm`` at all five corners. With the hand-sized detector the CI run at 3eb6a15 gave 17.4 pW/√Hz (ff_cold) to 36.0 pW/√Hz (ss_hot), so the nep row is met, and the stretch sensitivity was met only at ff_cold (Runs, section NEP and sensitivity at 3eb6a15). The detector sizer reports the least worst-corner NEP for each 10 µA of detector and replica current at ff_hot (``build/sizing/report.md``). At 2cb8dbe that front, among the candidates that hold every limit but those on current, ran from 59.8 pW/√Hz at 28.5 µA to 41.0 pW/√Hz at 71.2 µA, and no candidate reached 17.8 pW/√Hz. The sizer therefore keeps the stretch current row met and takes the least worst-corner NEP under it, 56.5 pW/√Hz predicted at ff_hot. ``tests/detector.test`` holds the predicted NEP at tt within 25 % of the rx bench on the schematic (-1.2 % in the CI run at 2cb8dbe). ``todo:stretch-sensitivity``.
   * - R11
     - With the loop opened the floating A_OF gate converged only through gmin stepping, with a singular-matrix warning.
     - weakens the fault proof
     - The ``loop_open`` fault must fail the offset row on a value, not on a convergence error.
     - The fault ``loop_open`` is written on the branch offset-loop, where both trunks of ``gp`` and ``gn`` are left out, and joins with the loop. ``todo:fault-loop_open``.
   * - R12
     - The diode that sets ``vg`` sits at a far lower drain voltage than the detector, so the detector carried 1.47 to 1.64 times its mirror ratio and a table swept at one drain voltage read the responsivity 19 % to 28 % high. The hand-sized detector ran at 2.0 times its 1:1 ratio at tt (Runs, section Mirror ratio at tt).
     - weakens responsivity_model, breaks current_low
     - Fixed. The detector and replica pairs are cascoded, and the cascode gates come from a diode stacked on the bias diode, so the pairs' drains sit at the bias diode's own drain voltage. The tables carry a drain-voltage axis for the sizer.
     - The own spec row mirror_error holds the detector current within ±10 % of twice the bias resistor's current at every corner after extraction with wire resistance. The CI run at 29c609f gave 1.5 % (ss_cold) to 6.1 % (ff_hot) (Runs, section Cascoded detector at 29c609f). ``tests/detector.test`` holds the sizer's detector current and v(``det``) within 10 % of an operating point of the schematic at tt and ff_hot (-0.4 % and +0.4 % at tt, -1.6 % and +1.8 % at ff_hot in the CI run at 2cb8dbe).
   * - S1
     - The integrator's own offset, tens of microvolts at ``det``, is tens of millivolts at the chain output, as large as V_th. A die with +40 mV of integrator offset idles at +10 mV and reads 1 without a carrier, while the offset row reads better than a good die.
     - breaks wake on such dice
     - V_th is sized above 3 sigma of integrator and latch offset combined, at every corner. The offset Monte Carlo also checks that each sample's idle output stays on the 0 side by the latch's 3 sigma.
     - ``todo:review-integrator-offset``
   * - S2
     - The idle level sits only δ = 30 µV below the threshold at ``det``, inside the receiver's own noise, and no bench includes device noise. A noise run of the detector alone at a2f5abc gives 36 µV rms at ``det`` over 10 kHz to 200 kHz at tt (Runs, section Detector noise at tt), so about 20 % of idle samples would read 1 at δ = 30 µV.
     - breaks wake near sensitivity
     - V_th and the loop corner are chosen together so that the first 0 chip and the last 1 chip clear the simulated chain-output noise by a stated multiple of sigma, and both margins are reported per corner.
     - ``todo:review-threshold-noise``
   * - S3
     - A continuous-time integrator at 0.1 nS to 1 nS needs an NMOS sink of picoamperes, which leakage swamps, or of 20 nA, whose 1 % mismatch is 0.2 V to 2 V at its input. The switched-capacitor fallback leaves the loop open in ``op`` and ``ac`` benches.
     - breaks the offset loop and its benches
     - The integrator type is decided before the loop is built, and the offset, rx and co-simulation benches start from a clocked, settled state.
     - The integrator is switched-capacitor, auto-zeroed in every normal transfer. On the branch offset-loop the loop bench starts from an operating point with the integrator's nodes set and runs the real loop, and the rx bench holds the integrator's inputs through inductors to a searched source that puts the output at the threshold (Runs, section Offset loop study). ``todo:review-integrator-sink``.
   * - S4
     - A decoder that takes one chip of an invalid Manchester bit lets sync plus address 0xA5 followed by idle read as address 0x50, and random idle decisions match 12 bits once in 4096 windows.
     - breaks nowake
     - ``wake`` is asserted only when all 48 middle samples equal the expected chip pattern. The Icarus tests add the 0xA5-then-idle case against node 0x50 and random input.
     - ``todo:review-manchester-decode``
   * - S5
     - A transition of ``dout`` while the bias core starts ends ``settle`` before the loop has acquired a large offset, which leaves the receiver deaf for 15 ms at tt and 28 ms at ss_cold.
     - breaks startup
     - ``settle`` has no early end since U4, so a transition of ``dout`` cannot end it. A 1-to-0 transition while ``settle`` is high is tested.
     - ``todo:review-settle-early-exit``
   * - T1
     - With only A3 and A4 switched during settle, A1·A2 clipped beyond ±6 mV at ``det``, k was 0.011 per period and the hold pole kept the loop slower than 25 periods, so a 4 mV sample was still clipped after 100 periods.
     - breaks offset and the ``loop_open`` fault, and the CI time limit
     - In settle A2 to A4 run at low gain, the hold is bypassed, and a settle capacitor gives k of 0.2 to 0.4 per period. The threshold reference scales with the gain ratio, and the settle count comes from the discrete loop at the largest offset and the slowest corner.
     - On the branch offset-loop, settle switches A2 to A4 to low gain, bypasses the hold and transfers every period through a settle capacitor sized for k_s of 0.8 at the corner of the greatest loop gain (0.35 at tt). Settle lands the full-gain output 7.5 mV to 15 mV above V_th on the schematic, partly from the amplifier's finite gain and partly from the string's low-gain share (Runs, section Offset loop study). ``todo:offset-loop``, ``todo:startup``.
   * - T2
     - The step s follows I''/I of the detector (1604 V⁻² at ss_cold, 616 V⁻² at ff_hot), while a threshold from a bias current over rhigh follows T, so δ/s spread 2.6 to 3.2 times and the mark margin at ff_hot fell to 1.1 σ.
     - breaks wake at -40 dBm at the extreme corners
     - V_th follows s, with a δ/s spread of at most 1.5:1 over the corners, and σ is integrated from f_HP. The sizer and the rx post script report δ/s and both margins per corner.
     - ``todo:review-threshold-noise``
   * - T3
     - A·G_OF from 150 to 600 over the corners moved k from 0.21 to 0.84 and f_HP from 0.84 kHz to 3.3 kHz, outside the 0.5 kHz to 2.1 kHz window.
     - breaks the loop corner window, weakens wake
     - The A·G_OF spread is held within 2:1, C_s is kept at a few femtofarads, and the sizer reports A·G_OF, k and f_HP per corner from the discrete loop.
     - ``lib/wake/loop.tcl`` computes f_HP from the exact sampled loop with its hold (tests against ``loop_corner_sampled`` with no hold, and a period-by-period run) and refuses a spread of A·G_OF over 2:1. The loop's sizing at 652e001 on the branch offset-loop centres f_HP at 0.56 kHz to 1.89 kHz, but A·G_OF spreads 4.63:1, because the chain gain spreads with a bias from an rhigh resistor (``todo:loop-gain-spread``). The schematic's loop bench gave k = 0.273 and 0.878 kHz at tt against the sizer's 0.313 and 0.981 kHz (Runs, section Offset loop study).
   * - T4
     - A replica-bias loop that holds v(``ref``) at a reference drop keeps I_det·R_L constant, so halving R_L moved the responsivity by only 4 % to 11 % and the ``load_halved`` fault passed every row.
     - breaks the ``load_halved`` fault
     - The cascoded bias of R12, whose current does not depend on the load. The fault's test states the responsivity that a hand calculation expects.
     - The mirror_error row (R12), and ``todo:fault-load_halved``.
   * - T5
     - The kit's MIM is 1.5 fF/µm² on one layer, so 25 pF of capacitors took 16 700 µm², 40 % over the area target.
     - puts the area row at risk
     - MIM only for C_int, C_s and the settle capacitors. Hold and band-limit capacitors are MOS capacitors on driven nodes under the MIM, and the area is budgeted from the MIM footprint.
     - ``lib/wake/loop.tcl`` sizes the MIM plates, 7302 µm² for the loop in the sizing at 652e001 on the branch offset-loop, and there the integrating capacitors lie over the detector and the chain. The cell with the loop still took 24 910 µm² against 20 000 µm² (Runs, section Offset loop study), so the loop stays out of the cell (``todo:offset-loop``).
   * - U1
     - Ten 800 kHz periods of the extracted detector with a clocked stub took 10.7 s of CPU time at reltol 1e-3 and 33 s at 1e-5, so 200 offset samples of 100 periods would take 6 to 18 CPU hours, and a 24.5 MHz co-simulation of the 120 µs pattern about 14 minutes.
     - breaks the CI time limit once the offset Monte Carlo lands
     - Clocked benches run at reltol 1e-3. Each offset sample starts from a servo-preset state and runs about 15 periods of the real loop, and acquisition is shown by the five-run ``loop`` bench and the start-up bench. The CPU cost per period is measured before any bench length is fixed.
     - The costs were measured on the extracted detector with a clocked stand-in of 19 devices (Runs, section Clocked stand-in cost). A period took 1.1 s of CPU time at reltol 1e-3 and 2.1 s at 1e-5 with the KLU solver, and 1.9 s and 3.6 s with Sparse. A 24.5 MHz carrier timepoint took 4.6 ms to 5.3 ms with KLU and 8.6 ms to 9.3 ms with Sparse. At reltol 1e-3 with trapezoidal integration the stand-in's latch decided wrong in half the periods at tt, so a clocked bench needs 1e-5 or a check against it (``todo:review-clocked-tolerance``). The cell with the offset loop, extracted with wire resistance, took 11.6 s of CPU time per clock period at reltol 1e-3 with gear and KLU at tt, against about 0.8 s on its schematic, so the loop bench's 213 periods would take about 41 minutes a corner (Runs, section Offset loop study), and the clocked benches need the capacitance-only extraction of the baseband before they can run in CI. The benches themselves are ``todo:offset-loop``, ``wakeup_fe:spec:offset`` and ``todo:startup``.
   * - U2
     - The extracted detector idles at v(``ref``) − v(``det``) of 0.16 mV to 0.48 mV with no mismatch, which 60 dB of chain gain turns into 0.16 V to 0.48 V at the output, where A4 is compressed by 2 dB to 7 dB.
     - fails the chain gain row on a correct design
     - The rx bench places the chain output at the idle level, -V_th, with a bench servo on the integrator's nets (crossover below 10 Hz, through 1 TΩ or more), or with a bench current into ``det`` before the loop exists, and takes gain and noise there.
     - The rx bench finds and holds the bench current into ``det`` that nulls the chain output before any analysis, and its post script fails where the output lies more than 0.1 mV off the null. The tests ``link-rx-null-planted`` and ``link-rx-null-planted-far`` hold the search to 10 nA and 80 nA planted into ``ref`` at tt. In the CI run at d06659a the search held 5.6 nA (ss_cold) to 36.1 nA (ff_hot), and 45 nA on the halved loads of ``load_halved`` at ff_hot, and the chain_gain row held at every corner. The servo on the integrator's nets waits for the loop (``todo:offset-loop``).
   * - U3
     - When ``settle`` falls the hold still holds the low-gain value, about one V_th from the full-gain target. A transfer right after it left 0.20 δ after two transfers, moved the idle by 0.25 δ to 0.47 δ, and made a 1.1 kHz corner read 0.69 kHz.
     - loop_residual and loop_corner fail or pass at random
     - The correlator restarts its ``xfer`` count when ``settle`` falls, so the first normal transfer comes 32 periods later, and the benches time it the same way. k is taken from a known step of about δ planted at least 32 periods before a transfer.
     - On the branch offset-loop the loop bench raises ``xfer`` 32 periods after ``settle`` falls and plants its test step with the third transfer, 32 periods before the fourth, and reads each sample four periods clear of a transfer (Runs, section Offset loop study). ``todo:offset-loop``, ``todo:correlator`` (an Icarus test of the restart).
   * - U4
     - ``settle`` ended once ``din`` had toggled, but the loop settles to -V_th·r, so a toggle marks the zero crossing with 60 % to 100 % of δ still to go, and the receiver idled at the latch threshold for up to 640 µs after such a power-up.
     - breaks the idle margin after power-up
     - ``settle`` ends by its count alone, which covers the bias start-up and the loop's acquisition at the slowest corner. An Icarus case checks that a ``din`` toggle while ``settle`` is high does not end it.
     - ``todo:review-settle-early-exit``, ``todo:startup``
   * - U5
     - Cutting one of the two wires from the integrator to A_OF left a floating gate at 0.33 V, and the driven half alone moved v(``det``) − v(``ref``) from -157 mV to +50 mV, so it could null a planted 30 mV of one sign and ``loop_open`` would pass.
     - the ``loop_open`` fault can pass unseen
     - The patch cuts both wires, and the closing note of that part shows the failing value at every corner.
     - The patch on the branch offset-loop leaves out both trunks, of ``gp`` and of ``gn``. Its failing values wait for the loop to join the cell (``todo:fault-loop_open``).