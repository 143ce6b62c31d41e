Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand.
A second reading of the plan added cases S1 to S3. The first loop that landed was then read as at a design review
(F1 to F9), the plan as revised for those findings once more (P1 to P5), the calibrated loop (C1 to C6), the ring, noise, steps and spur benches (D1 to D6, of which D2 is not yet taken in), and the plan revised for shared rails (E1 to E5, of which E2 is not yet taken in), and the steps, every-jump and flow work (G1 to G4). Each finding is kept below with the test
or run that covers it.
The status column says whether that test or run is built and run in the sign-off configuration
(``signoff/spreadclock.toml``) or still listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - R1
     - high
     - Taking both outputs of one stage as adjacent taps makes an interpolator fight opposite signals and gives a 180 degree jump between p[0] and p[2].
     - ph[i] comes from stage i mod 5, the true output for even i and the complement for odd i. p[2i] = interp(ph[i], ph[i]) and p[2i+1] = interp(ph[i], ph[i+1]).
     - Ring bench figure ``ring.phase_order_ok``: every ph[i+1] lags ph[i] by T/10 within 10 %, 9 to 0 included. Built. The signed steps of the steps bench are not built yet.
   * - R2
     - high
     - A select that is only valid within 1 ns of fb can change 80 ps after the old phase rises at 5 GHz, so a +3 jump loses an edge and the period is 20 steps wrong.
     - 5-bit pointer decoded before a transistor register, which loads on the clk_div rise after the divider's load strobe. Each enable is re-latched on its own phase's falling edge.
     - Mux bench, row mux_jumps. Built. CI runs each jump size once in one chain at 5.0 and 2.5 GHz with the pointer 1.0 ns after fb, the latest the flow allows (the flow bench's SDC bounds clk_fb to ptr at 1.0 ns, held by row flow_setup), and the rotation check makes those jumps stand for every phase: 0 bad jumps of 12 at all six points, tt, ss and ff with wire 1 and 2 (mux bench, commits 9a2d8d7 and 4413bc0). The load strobe rises at least 120 ps after the pointer at 5.0 GHz. ``make mux-full`` (every jump from every phase, the arrival swept from 0.05 to 1.0 ns, at 2.5 and 5.0 GHz, and the decoder case) was run once at tt wire 1: 0 bad of 203, worst period error 0.024 ps, 9,326 CPU seconds (mux_full, commit 7a4f363), and at ss wire 2 0 bad of 203, worst period error 0.015 ps (mux_full, commit 2c2ccde).
   * - R3
     - high
     - A +3 jump gives the divider a 0.85 T period with a 70 ps low time. Lost edges under UP push the ring past the divider's rate and the loop runs to the rail.
     - Divider qualified to 0.85 T and 55 ps low time at ss with wire = 2, and to the ring's top frequency over 0.85. lost_lock with relock_en re-runs the sequence.
     - Row divider_margin (div bench) and the divider inside the mux bench. Built. Logic bench case relock: ten fb edges removed at ss and N = 20, lost_lock set at once by the gross-error rule and lock again 11.2 us later. Built and run. The model case with ref stopped for 100 ns and the gain at +30 % is not built.
   * - R4
     - high
     - At power-up the ring is stopped, so nothing clocked by fb can reset itself, and an unreset mux can hold clk_div stuck.
     - Asynchronous reset of the clk_fb domain, mux preset to phase 0, divider reset, released in order, with a reset synchroniser on clk_fb. The divider's reset also holds the middle node of each counter flop, which sits in its evaluate phase through reset, so the count starts from 0 at any ring speed (design notes, Divider).
     - Rows startup and startup_tt (startup bench, no initial condition on any flop) and the first circuit fault (slices 1 to 19 of the mux preset by rst like slice 0, so reset selects every phase), aimed at row startup_tt so that it reruns two points. Built: the start-up bench on a patched copy gives fb_ok 0 at tt wire 1 and 2 (by hand). With slice 0's preset left open instead, as in the earlier mux, it gave fb_ok 1 (design notes, Unreset slice powers up selected). Row logic_reset: the Icarus reset test of the whole controller with clk_fb held at 0 and at 1 (``make -C rtl reset``). Built, 0 unknown outputs.
   * - R5
     - high
     - The first-cut filter peaked 1.61 dB at ff and 2.0 dB with a -28 % gain error.
     - C1 = 90 pF and C2 = 1.5 pF with R1 = 5 kOhm.
     - Model bench figures ``bw_budget_min_mhz``, ``bw_budget_max_mhz`` and ``peaking_budget_db`` (every band and N, Icp Kvco / N forced to -25 % and +30 % of the design value) and a test of the model's bandwidth and peaking against a third-order case worked by hand. Built.
   * - R6
     - high
     - The gain budget left out count quantisation, and a starve gate straight on vctrl gives a local gain from 0.1 to 2.5 times the secant.
     - One source-degenerated V-to-I in the bias cell drives all stages through mirrors. Gain terms sum to 24 %.
     - Ring bench figure ``ring.gain_err_max_pct`` (worst local gain against the secant over the lock window). Built and printed. The model bench's count errors are not built yet.
   * - R7
     - high
     - Range measured on bare taps overstates the loaded ring by nearly a factor of two.
     - The ring is measured with its phases and mux inputs attached, and every fit uses that ring.
     - Ring bench with the twenty interpolators on the taps and each phase loaded by the gates it drives in the mux, whose deck also gives the model bench's survey and the loop bench's end bands. Built. The loop bench itself runs the whole mux and reads its ring from probes of the whole loop.
   * - R8
     - high
     - Bank capacitors scale with cscale while device and wire capacitance do not, so the band overlap shrinks at ss.
     - Band span at least 1.5 times the largest step at tt.
     - Row band_overlap at every corner and wire, both temperature ends. Built. The crossing run (``make ring-crossings``: ring bench with ff devices and cscale 1.15, ss devices and cscale 0.85, wire 1, at -40 and 125 C) was run outside CI on the redesigned ring: least overlap 0.304 (ff, cscale 1.15, 125 C), 0.310 (ff, -40 C), 0.309 (ss, cscale 0.85, -40 C) and 0.331 (ss, 125 C), against 0.10, with the largest bank step 0.72 to 0.76 of the narrowest span. At the plain corners the same bench gives 0.200 to 0.404 (sign-off run of 272fa72), so the crossings sit inside that spread.
   * - R9
     - medium
     - A 64-cycle band choice can be 7 % off, so the spread peak can land outside the pump's window.
     - Final compare over 256 cycles; calibration checks the target lies between its counts and steps the band once if not.
     - Row lock_window (model bench: every N, the searched band and the neighbour a one-count error picks, at the target and at the spread's peak) and logic bench cases midway, midway_plus and midway_minus. Built. Calibration allows the target up to an eighth of the count difference beyond either tap.
   * - R10
     - high
     - Each step is the difference of two interpolator paths and the row takes the worst of 400 draws, so the first budget failed one run in five.
     - Random sigma 0.63 ps and systematic 0.5 ps at most, starve mirrors at high overdrive.
     - Steps bench (row phase_step): 20 seeds of delvtrand at 15 mV a finger at every corner and wire, the one-device sensitivity table and the seed-free run (``make steps-sensitivity``, design notes). Built, and the row is open after three attempts: with the committed single-instance devices no seed set at tt wire 1 gives all twenty ordered steps at 5.0 GHz, and with the ring's and bias cell's large devices as fingers (not kept) 14 to 19 of 20 seeds still failed at the six points, the rest giving 3.69 to 9.82 ps with a random sigma of 1.63 to 3.16 ps; the seed-free even/odd error is 0.95 to 1.16 ps (sign-off run of 97d4e5d). The ring stage's rails float between its two starve current sources, so the starve mirrors carry most of the step's spread (design notes).
   * - R11
     - medium
     - At N = 15 the first accumulator keeps a residue after a triangle, so the mux keeps jumping with spread off.
     - Both accumulators clear and y = 0 while spread is off and the profile is at 0.
     - Icarus bench of mash11 (clearing checked directly) and logic bench case spread: every N from 10 to 20, full triangle then off, off part-way through a hold, rate change mid-triangle. Built.
   * - R12
     - medium
     - The loop bench alone would take 45 CPU minutes a point.
     - Settling run on a behavioural ring and divider fitted at the corner, ten reference cycles of the transistor loop started in lock, mux jumps chained in one run, CPU time printed by every bench.
     - Every bench prints ``cpu_s``. Built. The settling run, first built with the divider folded into the oscillator, now divides the behavioural ring in XSPICE and runs the controller through d_cosim, as the specification's behavioural loop does; its oscillator ends a step just after each of its edges, so the ring's edges cost two steps a period, and fine steps stay around fb and ref edges.
   * - R13
     - medium
     - A toggle synchroniser can't count fb above f_ref during band search.
     - Gray-coded fb counter read from clk_ref.
     - Gray-coded counter read from clk_ref, Icarus bench band_search_tb (96 counts in 64 cycles at 1.5 f_ref) and logic bench case fast_fb. Built.
   * - S1
     - medium
     - A model agreement measured as a share of the whole step passes with a 35 % loop gain error, because both responses are still far from settled at 40 ns.
     - Also divide the difference in correction at the tenth cycle by the transistors' own correction and hold that to 20 %.
     - Row model_agreement_gain (loop bench, the model from the transistors' start with their jumps). Built. In the sign-off run of commit c5cbc33, with the model's ring anchored on the whole fb period before the measured cycles, row model_agreement is met at six points (at most 9.7 %, ss wire 1) and model_agreement_gain gives 1.2 to 18.0 % at five points but 29.0 % at ss wire 1, listed with five attempts (see the design notes).
   * - S2
     - medium
     - Decoding after the pointer register can pass through code 0 on a 7 to 8 jump (00111 to 01000) and enable phase 0, at N = 12 where phase 0 falls inside the hazard.
     - The pointer is decoded before the register, which loads twenty one-hot bits.
     - The mux decodes before its register, and codes 20 to 31 are folded into the predecoded lines of phase 0 (built). The mux bench's CI case at N = 12 with the 7 to 8 and 8 to 7 jumps at 5.0 GHz, the pointer 1.0 ns after fb: 0 bad at all six points, tt, ss and ff with wire 1 and 2 (mux bench, commits 9a2d8d7 and 4413bc0). Built.
   * - S3
     - medium
     - Range rows at the window's ends can pass while gain calibration, which counts at vref_lo and vref_hi, can't bracket 2.5 GHz at ff or 5.0 GHz at ss.
     - Band 15 at vref_lo and band 0 at vref_hi must bracket 2.5 and 5.0 GHz with calibration's margin.
     - Project rows cal_reach_low (band 15 at vref_lo at most 2.475 GHz) and cal_reach_high (band 0 at vref_hi at least 5.05 GHz) on the ring bench, and cold start at N = 10 and 20 in the model bench (row lock_time). Built.
   * - F1
     - high
     - The ring's gain within a band was about 13 GHz/V and the pump's unit 10 uA, so every pump code put the loop's bandwidth above 6 MHz and calibration could not hold the bandwidth rows.
     - The V-to-I moves the starve current around a fixed share of five pump units (complementary pmos and nmos halves over the window), each stage's local supply is decoupled, and the pump's unit is 3/40 of iref (about 0.75 uA).
     - Project rows ring_gain_low and ring_gain_high (ring bench) and rows bandwidth_min, bandwidth_max, peaking, cal_code_min and cal_code_max (model bench, after the RTL's calibration over every band and N). Built. By hand the gain is 0.548 to 0.806 of f per volt over the points run (ring bench), so both gain rows are listed; the model bench gave 3.69 to 4.66 MHz, 0.76 dB and codes 26 to 34 at tt wire 1.
   * - F2
     - high
     - The loop bench's ten transistor cycles never moved the multiplexer, so the pump's answer to a 10 ps edge move was never seen in a closed transistor loop.
     - The fixed modulator input at 62/32 through the register block's test overrides, written before the first reference edge, and the loop bench decodes the pointer each fb period and gives the model the same jumps.
     - Built and run. The loop bench's ten cycles run with the fixed input at 62/32 and a reference source without breakpoints, in two runs from one saved state (D3), and the pointer makes the jumps +1, +3, +2 and +2 from the sixth cycle on in both runs (tt, ss and ff by hand). The first two tries collapsed the time step at ff or left the divider without a whole period in the long probe (design notes, Jumps in the whole transistor loop). By hand on the leaf-cell mux (commit 52e375d): count_err 0 at tt wire 1, ff wire 1 and ss wire 2, and the first correction's charge, taken on the two runs' difference, +0.20, +0.64 and +0.52 fC, of the start's sign.
   * - F3
     - high
     - The sign-off took 4,182 s of rows and 452 s of fault with under half of the benches, and the loop's points started last.
     - The locked file lists the longest benches' rows first and every bench prints its CPU time.
     - The whole ``.ci/run``. In the sign-off run of commit c94d4b3 on a clean clone, with the noise bench added and the start-up fault aimed at row startup_tt, the rows took 3,526 s, the faults 398 s and the whole run 3,931 s (66 minutes). A point took (CPU minutes, eight runs at once): loop 33.5 to 42.0 (budget 20), model 7.1 to 11.0 (10, over at ff wire 1), ring 5.2 to 7.4 (6), noise 4.9 to 6.5 (6), startup 3.2 to 4.3 (5), div 1.9 to 2.2 (3), mux 4.3 to 5.1 (8), logic 1.8 (2). The loop, ring, noise and model benches are over their budgets at some points. Open.
   * - F4
     - medium
     - The force gates tied vctrl to a tap while C1 charged through R1, so each forced level waited about 1.4 us.
     - Two force amplifiers drive both vctrl and the filter's zero node (a new port of lf and cp) to the selected tap.
     - Model bench figure ``force_settle_ns`` (15.5 to 21.9 ns from the window's bottom to within 2 mV of vref_mid at every point, sign-off run of commit c5cbc33) and the pump check. Built. At ff and -40 C only the forced-settling deck's last start (a supply ramp at a 20 ps step) converges, after three that fail.
   * - F5
     - medium
     - The ring's frequency moved 4.2 % between a 2 ps and a 3 ps maximum step.
     - A convergence run of the ring, recorded, and a step within 0.5 % of the finest.
     - ``make ring-convergence`` (band 0 and 15 at the window's ends, tt and ff, 0.5 to 3 ps), run outside CI and recorded in the design notes: the ring bench's 3 ps step reads within 0.40 % of a 0.5 ps step on the first cut's ring and within 0.66 % on the five-fold ring (band 0 at the window's top, ff -40 C), which the rows at band 0's top carry as stated there. Built.
   * - F6
     - medium
     - Row mux_jumps counted 201 of 203 jumps as bad and the mux bench failed its operating point at ff.
     - Every jump size from each phase whose path differs, at 2.5 and 5.0 GHz, with a netlist check of the rotation.
     - CI simulates every jump size once from the reset phase at 2.5 and 5.0 GHz with the latest pointer arrival, and the mux bench fails outright unless the netlist check shows that a rotation by one phase maps the mux onto itself. The bench ramps the supply up under reset with ``uic``, which mends the operating point at ff. Row mux_jumps: 0 bad jumps at all six points, tt, ss and ff with wire 1 and 2 (mux bench, commits 9a2d8d7 and 4413bc0). ``make mux-full``: 0 bad of 203 at tt wire 1 (commit 7a4f363) and 0 bad of 203 at ss wire 2 (commit 2c2ccde). Built.
   * - F7
     - medium
     - The detector's reset pulse was 87 to 92 ps at tt and above 100 ps at ss, so up/down mismatch acted for long each cycle.
     - Not fixed after three attempts. A reset path of one NAND of both flops' QN onto their set inputs gave 66 to 73 ps at ss 125 C against a switch turn-on of 54 ps (pump check), but collapsed the time step of the whole transistor loop at ff -40 C, where the kit flops' internal stack nodes float below ground. A detector of plain devices gave 40 to 43 ps at ff -40 C and 72 to 77 ps at ss 125 C against a switch turn-on of 38 and 53 ps (pump check, wire 1). Its first two cuts collapsed the loop at ff on floating nodes, and the third, with every node held, ran the loop at ff wire 1 and 2 and tt wire 1 with count_err 0 but model_err_pct 16.7 to 24.1 % against a met 20 % row (design notes). The detector keeps its three-inverter reset delay, 92 and 97 ps at tt and 127 and 134 ps at ss (noise bench), and the spur bench gives -88 to -93 dBc with it, over 50 dB inside row ref_spur.
     - Pump check and model bench figure ``reset_ps``. Open.
   * - F8
     - high
     - The starve devices mirrored a 4-fin diode at about 60 to 1, so the bias chain's noise set the ring's.
     - The vbn and vbp diodes are 600 fins against five 120-fin starve devices, 1 to 1, with the V-to-I's mirrors at 80 nm (C1).
     - Noise bench and row jitter. Before C1's changes 19.8 ps at tt wire 1 and 21.6 ps at ss wire 2, 19.6 and 20.7 ps of it from the bias chain (noise bench by hand). After them, see C1. Built.
   * - F9
     - medium
     - Unselected pump legs still switched with up and dn, so their leakage reached vctrl, and the idle dummy sat up to 53 mV from vctrl.
     - Each bit's switch drive is gated by its select, so an unselected leg stays on the dummy side, and a unity-gain buffer of two five-transistor amplifiers (16 uA tails) holds the dummy.
     - Pump check at -40 and 125 C at every corner: leakage into vctrl 0.2 to 1.0 nA. Row ref_spur at -40 and 125 C at every corner and wire (spur bench). Built and met at twelve points: -88.1 dBc at worst (ff -40 C wire 1), -113.8 dBc at best (ss 125 C wire 1), in the sign-off run of a107e2b. The spur is set by the switching charge around each edge rather than the static offset or the leakage (design notes).
   * - P1
     - high
     - At a gain of 0.3 to 0.6 of f per volt a binary bank leaves gaps between the top bands at ss.
     - Gain 0.55 to 0.8 of f per volt, bank unit 1.3 fF, largest step at most 1/1.3 of the narrowest span at tt.
     - Row band_overlap (0.200 at its worst point, ss -40 C wire 2, in the sign-off run of commit 477a67e) and ring bench figure ``step_span_ratio``: 0.745 to 0.751 at tt against at most 1/1.3 (0.769), up to 0.866 at ss -40 C. Built.
   * - P2
     - high
     - A 1 uA unit needs codes outside 14 to 56, and the count difference of 33 at ss makes the count term 6.1 %.
     - Unit about 0.75 uA, taps at 0.335 and 0.65 of VDD.
     - Project rows cal_code_min and cal_code_max (model bench, 25 to 36 in the sign-off run of commit 477a67e) and ring bench figure ``count_diff_min``: 63.6 and 63.9 at ff 125 C wire 1 and 2 against 67 in that run, 67.1 or more at the other ten points, listed with ring_gain_low.
   * - P3
     - high
     - Settling run, model and cold start each needed the 16-band ring fit, and the sign-off would take about 110 minutes.
     - One model bench measures the blocks once and runs the settling run, the model and cold start.
     - Rows lock_tt, lock and lock_time read the model bench. Built. The circuit fault on the model bench (the loop filter's two capacitor values swapped) is aimed at row lock_tt, the model row with the fewest points: by hand (model bench, tt wire 1 and 2, on a patched copy) the settling run then misses lock with a worst phase error of 10.9 and 11.0 ps against 10 ps and the peaking reads 62 dB. In the sign-off run of commit c5cbc33 that fault is caught (row lock_tt fails at tt wire 1 and 2) and so are the other two. The whole ``.ci/run`` is still over its 80-minute aim (F3).
   * - P4
     - high
     - The loop bench could not start in lock with the product's logic.
     - Test overrides in the register block: a fixed modulator input and a sequencer held in closed loop.
     - Register 0x7 (fixed_code, fixed_en, loop_hold), written by the co-simulation wrapper before any reference edge; rows lock_count, lock_sign, model_agreement and model_agreement_gain. Built.
   * - P5
     - high
     - The mux grouped four consecutive phases, so the jumps from one phase could not stand for the others.
     - Phase j in group j mod 5, with a netlist check of the rotation.
     - The mux is twenty identical select slices, a control cell and an output tree whose group gates and output gate are one series stack a rotation of their inputs. The mux bench flattens the SPICE level with the leaf netlists, renames phase j as j + 1 and tests by graph isomorphism (device kind and size, terminal roles, drain and source alike, every port held) that the result is the same circuit; each slice's pins on the predecoded lines and the reset ties get nets of their own for the comparison, because they hold still while the phases run. The check passes on the mux and fails without that cut; unit tests on small netlists cover a resized device, a swapped terminal, unrotated stacks and garbled input. Built.
   * - C1
     - high
     - The starve current's noise, 95 % of it common to all stages from the bias chain, is 220 nV/rtHz at vctrl against R1's 9 nV/rtHz, 16 to 26 ps over 10 kHz to 100 MHz, and a 0.17 mW ring gives about 5 ps by itself.
     - The ring at five times the first cut (about 0.67 mW at the 5.0 GHz lock point), a reference core at forty Iunit, a degenerated 1:1 fixed-share copy whose gate is low-passed by 2 MOhm and 8 pF (pole near 10 kHz) behind a bypass that the sequencer holds through its start wait, and the whole chain after the core (V-to-I, its mirrors at 80 nm, the vbn and vbp diodes) at the five stages' current, mirrored 1 to 1 into the starve devices (design notes, Phase noise).
     - Noise bench (``noise.jitter_ps`` and each source's share) and row jitter at every corner and wire. Built and met: 2.43 to 3.59 ps at the twelve points in the sign-off run of commit a107e2b (worst 3.59 ps at ss 125 C wire 1: ring 2.13, rails 1.57, bias chain 1.89, pump 1.22, R1 0.90), against 19.8 ps at tt wire 1 before C1's changes (by hand). The bias chain's phase noise at 1 MHz runs from 1.4 dB under the ring's own to 6.0 dB over it, where the plan aimed for under a third of it.
   * - C2
     - high
     - An interpolator of four input and three output fingers gives 0.59 ps for two, so the worst of 400 steps is about 3.4 ps against 3.0 ps.
     - More fingers, drawn per finger in the mismatch run.
     - The interpolator has eight input and three output fingers; larger ones stopped the ring bench at ff -40 C (design notes). Steps bench with the draw per finger (15 mV / sqrt(m) on an instance of m fingers, with a test that m = 4 spreads half as much as one finger). Built. The ring stage's and bias cell's large devices were drawn as fingers for one attempt and not kept (R10). By the sensitivity table the interpolators' largest single term is 0.27 ps against 7.3 ps for a ring stage's starve pmos, so the step's spread comes from the ring stage, and row phase_step is open (R10). Open.
   * - C3
     - high
     - The mux register's output lands about 80 ps after its clock at tt and 1.6 to 1.8 times later at ss with doubled wire loads, on the new phase's rising edge of a +3 jump.
     - The register is clocked from clk_div_b, a stage ahead of clk_div, through one NOR with 6-fin pmos, its bit is one clocked inverter, and each enable latch is one clocked inverter opened by its own phase, so the new enable is three stages after clk_div_b instead of eight. The mux bench starts with a supply ramp under reset.
     - Mux bench figures ``register_ps``, ``enable_ps`` and ``enable_slack_ps`` for the +3 jump at 5.0 GHz: the register changes 41.6 ps (ff wire 1) to 86.3 ps (ss wire 2) after the old phase rises and the new enable passes 74.7 to 109.3 ps after it, at least 60.8 ps before the new phase rises (design notes). Row mux_jumps: 0 bad jumps at all six points. Built. The arrival sweep is in ``make mux-full`` at tt wire 1 and ss wire 2 only.
   * - C4
     - medium
     - With the jumps on, a 20 ps start makes the agreement measure read the anchor's error rather than the model's.
     - Start the ten cycles 60 to 80 ps from lock and anchor the model's ring on whole fb periods.
     - Replaced by D3: the 60 to 80 ps start was not built, because half the difference of two runs cancels the anchor's error where a larger start only dilutes it. The model's ring is anchored on the whole divider period that holds the saved moment.
   * - C5
     - medium
     - The bandwidth, peaking and code rows run only at each corner's own temperature, while the ring's gain is at its ends at ff 125 C and ss -40 C.
     - The same figures at both temperature ends at every corner and wire.
     - Ring bench figures ``bw_min_mhz``, ``bw_max_mhz``, ``peaking_db``, ``icp_min`` and ``icp_max`` (the loop model on the ring bench's own 16-band tuning and the pump's unit at the point) and project rows bandwidth_min_temp, bandwidth_max_temp, peaking_temp, cal_code_min_temp and cal_code_max_temp. Built. In the sign-off run of commit 477a67e the least bandwidth is 2.84 MHz at ss -40 C wire 1, where N = 19 locks band 2 near the window's top at about two thirds of the taps' gain, and 3.11 to 4.20 MHz at the other eleven points; the greatest 5.00 MHz, the peaking at most 1.13 dB and the codes 26 to 38, met. Row bandwidth_min_temp is listed after three attempts.
   * - C6
     - medium
     - The loop bench's ten transistor cycles still run with the jumps off.
     - Run the jumps with the reference source without breakpoints and the start of C4.
     - Rows lock_count, lock_sign, model_agreement and model_agreement_gain from the two runs with the jumps on (F2, D3). Built.
   * - D1
     - high
     - Each stage's rails sat between its own pmos and nmos starve sources, so their common mode was set only by the two sources' output conductance (8.4 V/V), +15 mV on one starve nmos moved a step by 7.3 ps, and most seeds of the steps bench gave no twenty ordered steps. The bias cell's vbp branch floated all five stages the same way.
     - One pair of rails for the whole ring: an nmos source from vbn on vns, a pmos source on vps under a common-mode amplifier, one decoupling capacitor, no vbp branch, every device of 30 fins or more as fingers of 1 to 4 fins.
     - Built: leaf cell ring_rails (design notes, Ring on one pair of shared rails). The amplifier holds the rails' midpoint at the interpolators' switching threshold, a self-biased copy of their inverter, 6 to 18 mV under vdd / 2 (design notes, Even and odd outputs on the shared rails). Steps bench at its six points with 20 seeds and no failed seed (by hand, tt on commit 9f15ac4, ss and ff on a36340a, whose change leaves a run that passed on 9f15ac4 as it was): step_err_ps 2.02 and 2.00 at tt wire 1 and 2, 2.10 and 2.16 at ss, 2.25 and 2.25 at ff, random sigma 0.65 to 0.67 ps; row phase_step. Start-up bench fb_ok 1 at tt wire 1, ss wire 1 and 2 and ff wire 1 (by hand on commit a36340a). The one-device table at tt is in the design notes (One-device step sensitivity on the shared rails).
   * - D3
     - high
     - The loop bench's agreement figures could not resolve 20 %: drawing the ring's devices as fingers moved its speed by 0.01 % and model_gain_err_pct from 32.3 to 94.9 %, because 1e-4 of speed is about the loop's answer to a 20 ps start over ten cycles.
     - Two runs from one state saved near lock, started 20 ps before and after it, transistors and model alike, with the agreement on half their difference.
     - Loop bench, rows model_agreement and model_agreement_gain. Built: the lock run saves its state with wrnodev, and both runs start from it with the controller brought up again in its test overrides (design notes, Agreement taken on two runs from one saved state). Test ``test_agreement_on_two_runs_with_a_shared_drift`` gives the drift-free figures from two synthetic runs with an added common drift. By hand (leaf-cell mux of commit 52e375d): model_err_pct 5.79, 4.63 and 4.21 % and model_gain_err_pct 8.93, 7.55 and 7.68 % at tt wire 1, ff wire 1 and ss wire 2. With the ring's devices as fingers at tt wire 1 the figures read 6.23 and 5.96 %: 0.44 and 2.97 points from the committed devices, so the gain figure misses the 2-point mark by a point (design notes, Model agreement with the ring drawn as fingers).
   * - D4
     - medium
     - Without mismatch the even steps were 0.92 to 1.08 ps long and the odd ones as much short, because the odd interpolator's output first moves on one input alone while the even one's inputs are tied.
     - Even and odd outputs the same way to within 0.3 ps.
     - Built: interp_even, weighted to its own tap with two gate-load pairs on mid, sized from the seed-free run (E4), on the rails' reference at the interpolators' threshold. Steps bench figure ``even_odd_err_ps`` at its six points (same runs): 0.21 and 0.20 ps at tt wire 1 and 2, 0.09 and 0.04 ps at ss, 0.20 and 0.20 ps at ff. The edge-rate run (``make steps-edges``, tt wire 1) is in the design notes (Even and odd outputs on the shared rails).
   * - D5
     - medium
     - The jitter row ran at tt 25 C, ss 125 C and ff -40 C, but the least bandwidth is at ss and -40 C, where the in-band ring and bias noise is least suppressed, about 3.3 ps by hand. The rails' own sensitivity was never kicked.
     - Row jitter at both temperature ends at every corner and wire, the loop calibrated by the controller's rule at each point. Kicks on the shared rails come with the ring on shared rails.
     - Noise bench and row jitter at twelve points. Built: the ring on shared rails takes kicks on ph0, vps and vns, each device weighted over the three nodes at once (design notes, Noise on the shared rails). By hand on commit f410f74: jitter_ps 2.77 at tt 25 C wire 1, 3.05 at ss -40 C wire 1 and 3.55 at ss 125 C wire 2; with vps's ISF at its fitted bound 3.20, 4.10 and 4.11 ps (design notes, Rails kicked in shared slots). Sign-off run of a107e2b: 2.43 to 3.59 ps at the twelve points, worst ss 125 C wire 1; with vps's ISF at its bound 3.60 to 8.46 ps, over 4 ps at eight points and most at ff 125 C.
   * - D6
     - medium
     - The noise bench took each device's white floor at 1 GHz, which read the ring's white term 1.36 times low at tt, and left 4.9 % of the white term inside the flicker term.
     - White noise at the ISF's harmonics, from .noise at the held points up to 4 f0; flicker fitted below the white floor.
     - Built: noise bench figures ``white_h*`` by harmonic and ``ring_fom_dbc`` (design notes, White noise at the ISF's harmonics). Tests ``test_white_at_harmonics_of_a_rising_spectrum`` and ``test_flicker_fit_below_the_floor`` take a source whose spectrum rises with frequency and an ISF of known harmonics.
   * - E1
     - high
     - Band 0 ran 1.57 times faster at ff -40 C than at ss 125 C, so a binary bank held to D2's step rule would leave N = 18 to 20 without a band at ss 125 C.
     - The 4-bit code decoded into 15 thermometer segments of about 1.07 each, the ring's speed spread cut where the range needs it, a table of band 0's top and band 15's bottom at every point.
     - Built: band_decode in the controller, 15 segments of 3.1 fF x 1.08^k a stage output, project row bank_step (step_tap_ratio at most 0.6, 0.41 to 0.56 at the twelve points), rows range_low, range_high, band_overlap and cal_reach at twelve points. The table is in the design notes (Range of a thermometer bank over corners, ring bench by hand on commit 9f15ac4): band 0 at vref_hi 5.43 GHz at the least (ss 125 C wire 2), band 15 at vref_lo 2.31 GHz at the most (ff 125 C wire 1).
   * - E3
     - high
     - ngspice can neither fork a run nor restore the co-simulated controller, so the second run of D3 would repeat the settling prefix.
     - Both runs start from the analog state written in the lock run, with the controller brought up again in its test overrides.
     - Loop bench CPU a point. Built: the prefix (two probes and the lock run) is paid once, about 6 CPU minutes, but each run's ten cycles are 37 ns of the whole loop at 3 ps steps, about 12 CPU minutes, so the bench takes about 30 CPU minutes a point against its budget of 22. By hand, with six to nine runs at once: 25.8 (ss wire 2), 29.2 (tt wire 1) and 31.7 (ff wire 1) CPU minutes.
   * - E4
     - medium
     - Slower tap edges change the sign of the even/odd error rather than remove it, and even outputs mixed from ph[i-1] and ph[i+1] would come 2 to 4 ps late.
     - A fixed extra delay in the even path sized from the seed-free run.
     - Built as D4: one input finger a side on the next tap and two gate-load pairs on mid, sized at tt, ss and ff (design notes, Even and odd outputs on the shared rails). ``make steps-edges`` sweeps the taps' edge rate 30 % either way at tt wire 1, outside CI.
   * - E5
     - medium
     - The jitter budget's lines were already exceeded: the bias chain without its vbp branch 1.78 ps against 1.5, the ring at the ISF's harmonics 1.80 ps, pump and R1 1.46 ps at ss wire 2 against 1.2.
     - Budget lines from the measured terms; the vbn diode enlarged to hold the bias chain to 1.5 ps.
     - Noise bench by source at twelve points, row jitter. Not met for the bias line: at tt 25 C wire 1 the bias chain gives 1.77 ps and the chain and rails 2.34 to 2.40 ps, and the vbn diode alone at zero would leave the chain and rails at 2.03 ps, because the diode and the rails' nmos source form one mirror (design notes, Noise on the shared rails). The whole jitter row stays within its 4 ps.
   * - G1
     - high
     - With the transistor runs of tt wire 1 kept and the model's oscillator gain scaled by 0.8, 1.0 and 1.25, model_gain_err_pct read 10.8, 6.8 and 26.4 % and model_err_pct 5.4, 6.5 and 14.8 %, so a 20 % loop-gain error passed both rows. The compared model also took its tuning from the transistor deck's own probes.
     - model_gain_err_pct compares the per-cycle loop gain fitted to the two runs' half difference (minus the slope of ln(e_k / e_0)), which moves at least one for one with Icp Kvco. The model is built from the block fits that the model bench makes for the bandwidth and peaking rows (pump, detector reset, ring survey, filter), run again in the loop bench, and starts at its own lock voltage on the band and code of the controller's calibration.
     - Test ``test_agreement_resolves_a_gain_or_resistor_error``: models with 0.75 and 1.3 times the pump current read 27.7 and 36.8 %, with 0.75 and 1.3 times R1 23.4 and 27.6 %, the unperturbed one 0.04 %; model_err_pct moves 9.0 to 11.5 % for the same four. Rows model_agreement and model_agreement_gain on the new measure. Built.
   * - G2
     - medium
     - At tt 25 C with vctrl and vzero held at 0.268 V, code 30 and UP held, the dummy sat at 0.123 V, 145 mV under vctrl: the buffer's nmos-input half lost its tail and the pmos half could not source the 22.8 uA of the idle down legs. The next switching after a long one-sided interval shared charge with vctrl.
     - A dummy buffer that sources and sinks the whole DAC's current (code 56, about 44 uA) over the control window at every corner.
     - Pump bench in sign-off with project rows pump_dummy_track (at most 10 mV, UP alone and DN alone held at the window's ends, codes 14 and 56) and pump_mismatch (at most 3 %). In the loop bench by hand on commit 99b3475 each run's first correction has its start's sign at all six points (+0.47 to +0.59 fC late, -0.47 to -0.62 fC early). Built.
   * - G3
     - high
     - Row lock_sign was judged on half the difference of the two runs, in which a constant charge cancels, so at tt it read 1 while both runs' first pulses were negative. The saved lock state came from a run whose hold switch stayed closed, so the dummy, the zero node and the static offset were the bench's.
     - The hold opens after the divider's first whole period and the loop runs free for ten reference cycles before its state is saved; count and sign are judged on each run alone; the static offset over the free cycles is printed.
     - Loop bench figures ``static_offset_ps``, ``free_cycles`` and ``free_count_err``, rows lock_sign and lock_count. Test ``test_run_judges_the_sign_on_each_run_alone``: a common charge of 3 units against the step's 1 flips one run and gives sign_ok 0. By hand on commit 99b3475: ten free cycles at every point, static_offset_ps 18.95 and 8.04 at tt wire 1 and 2, -4.43 and -5.49 at ss, 0.15 and 4.02 at ff, set by the hold's 33 to 452 ppm frequency error (Datasheet, Lock on transistors). Built.
   * - G4
     - low
     - The phase_step reason in ``signoff/pending`` said the fingers were dropped because they moved the agreement over its row. That held for the one-run measure (32.3 to 94.9 %), but with the two-run measure the fingers gave 6.23 and 5.96 % against 5.79 and 8.93 % without.
     - The reason written from what is now true. The ring on shared rails keeps the fingers.
     - ``signoff/pending`` read against the design notes (Model agreement with the ring drawn as fingers). Done.
