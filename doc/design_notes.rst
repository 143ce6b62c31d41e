Design notes
============

Each design failure met while building the blocks is kept here with its cause and fix. The run that showed it is
named where there was one.

Ring and bias
-------------

Ring held at its metastable point
   The operating point of the ring converged to the mid-rail state. Ring decks start with ``uic``, a supply ramp and a
   differential kick on ph0 and ph5.

Transistors read as another element type
   Devices whose names began with P were read by ngspice as something other than a BSIM-CMG instance. Every transistor
   name starts with N.

Ring too slow under its tap load
   With four-fin inverters the ring reached only 3.2 GHz with the starve gates fully on. The inverters went to 24 fins
   and the starve devices to 48.

Slow bias start
   A 100 fF compensation capacitor and a small tail made the bias cell take 4 to 5 ns to start. It now uses 20 fF and
   a wider load.

Bias current ran away at ss and -40 C
   With its inputs at 0.64 VDD the amplifier pair left its tail no headroom, so the self-biased tail's positive
   feedback took over and Iunit passed 30 uA mid-run. The pair went to 24 fins and the tail to 8.

Band 15 too fast at ff and 125 C
   With a 1.25 fF bank unit, band 15 sat at 3.5 GHz at vref_lo. The unit went to 2.3 fF with switch fins scaled to the
   bit weight.

False phase-order error
   The taps settle more slowly than one period after a full-window control step, which read as a 10.6 % spacing error.
   Spacing is measured over each segment's last two periods.

Ring bench too slow with the whole mux as load
   The static mux held 940 of the bench's 1,500 devices and the bench took 37 CPU minutes a point. Each phase is now
   loaded by the gates that it drives in the mux (8 fins), each frequency is read from all ten taps over about one
   period, and the band and control sources have a 1 kOhm source resistance, because a switch edge meeting a ring
   edge collapsed the time step.

Taps unsettled after control and bank steps
   With short segments the tap spacing read 12.5 % off after the switch from band 7 to band 8 (all four bank bits
   at once) and 10 % off after 96 mV control steps at ss. The bands are stepped in Gray order with 0.4 ns more
   settling after a switch of bit 2 or 3, and control steps over 50 mV get 1 ns more. At ss and -40 C the bias takes
   about 2 ns to start, so the first segment follows a 2.5 ns warm-up.

Loop gain far above the plan
   The ring's gain within a band is about 13 GHz/V at tt (band 3 spans 3.8 to 7.0 GHz over the window), six times the
   plan's, so icp = 32 gave a per-cycle loop gain near 2 and the settling run rang at about 60 MHz. With icp = 2 the loop
   settled, but the pump's up and down mismatch at two units left a static phase offset of 8.7 ps at wire = 1 and
   14.3 ps at wire = 2 (the model bench's settling run, tt). The settle and loop benches preset icp = 4 (offset -3.9 ps at tt and
   wire = 2) until calibration is built. The ring or the V-to-I must come down in gain before the calibrated code can
   sit in its 16 to 63 range.

Gain varied with the band
   With the 5 to 1 mirror alone (48-fin starve devices at 200 to 300 uA) the fast bands had about 1.5 times less gain
   than the slow ones, because the starve devices sat in triode with about 60 mV across them and band 0 ran near its
   unstarved limit. A 60 fF capacitor between each stage's local supply nodes (vps and vns) brought the band-to-band
   gain ratio to 1.1 to 1.2 (ring bench by hand, tt 25 C).

V-to-I without headroom at vref_lo
   A degenerated nmos alone is below threshold at vref_lo (0.22 V at ss), and a pmos alone had 1.35 to 1.8 times the
   slope in the lower half of the window at -40 C. The V-to-I is a complementary pair, a pmos that removes current in
   the lower half and an nmos that adds it in the upper half, around a fixed share of five pump units, and its slope
   is within 1.00 to 1.03 over the window.

Keepers cut the fast band's gain
   With 12-fin keepers band 0's gain was 0.59 against band 15's 0.74. The keepers went to 6 fins.

Band 15 too fast at ff with a small bank unit
   With a 1.0 fF unit band 15 at vref_lo reached 2.90 GHz at ff and -40 C. The unit went to 1.3 fF and the fixed share
   down by 10 %.

Bank switches left a slow tail on the decoupled supply
   With 150 fF of decoupling and 0.1 ns of settling, bank switches left a 1 % tail that scattered the measured gain by
   10 % from band to band. The decoupling is 60 fF and every segment settles 0.6 ns, 2 ns after a control step. The
   ring bench now takes 17 to 27 CPU minutes a point, against a budget of 4.

Time step collapsed at a band edge off the picosecond grid
   At ff and -40 C the transient stalled where a band source's edge fell between picoseconds. The segment edges are
   placed on whole picoseconds. The underlying cause was not found.

Gain spread over temperature
   The V-to-I's share falls about 12 % from ss and -40 C to ff and 125 C, so the gain at lock is 0.548 to 0.806 of f per
   volt over the points run (ring bench by hand), just outside 0.55 to 0.8 at both ends, and the calibration's count
   difference is 65 at ff and 125 C against 67. Moving the whole gain can't fix both ends. Temperature compensation of
   the fixed share, or 1024-cycle counts, is the next step.

Gain spread wider after the five-fold ring
   The five-fold ring and ten-fold V-to-I (see Phase noise) give 0.505 to 0.803 of f per volt (ring bench by hand,
   ff 125 C wire 1 and ss -40 C wire 2) and a count difference of 59.8 at ff 125 C, a wider spread than the first
   cut's. The fixed share follows vdd while the V-to-I's slope does not (about 10 % between ss and ff), and the V-to-I
   devices' own resistance is a quarter of the degeneration, so its gain falls about 10 % from -40 to 125 C. A plain
   change of either resistor moves both ends the same way. Not mended: rows ring_gain_low and ring_gain_high stay
   listed with this second attempt.

Smaller keepers lost the phase order
   Third attempt at rows ring_gain_low and ring_gain_high. Band 0 has the least gain at every point (0.82 to 0.88 of
   the middle bands' in the ring bench by hand on commit de286bd), and the keepers had cut the fast band's gain
   before (see Keepers cut the fast band's gain), so the four keepers went from 30 to 20 fins. Ring bench by hand on
   that change: gain_min 0.520 at ff 125 C wire 1 (0.514 before), gain_max 0.809 at ss -40 C wire 1 (0.810 before),
   and at ss -40 C the taps lost their order (phase spacing error 13.2 % against the 10 % of R1). Not kept. The
   spread is the product of the corner and temperature spread of the middle bands (0.61 at ff 125 C to 0.80 at ss
   -40 C, 1.31) and band 0's own shortfall, about 1.56 in all against the 1.45 that 0.55 to 0.8 allows. Rows
   ring_gain_low and ring_gain_high stay listed after three attempts; next: a V-to-I whose slope steps with the
   band code, so that band 0 gets about a seventh more.

Band tuning fitted across the bank
   The loop model fits the period as a quadratic in the band code. On the five-fold ring, whose bank has a fixed
   load, that fit misses single bands by up to 4.2 % (ring bench, ss 125 C wire 1). The ring bench measures all 16
   bands, so its loop figures now follow each band's own measured curve. They then show that the gain falls to about
   a third of the taps' secant between the window's bottom and vref_lo (band 1 at ss 125 C: 1.17 GHz/V there against
   3.4 GHz/V between the taps), where calibration still lets a band lock: a lock at 0.194 V gives 1.1 MHz. The first
   cut's ring, read the same way, gives 1.8 MHz at that point, so this is the V-to-I's old compression near the
   window's ends, hidden before by the fit. Not mended: the project rows at the temperature ends stay listed.

Survey read before the ring settled
   On commit de286bd row bandwidth_min_temp read 2.57 MHz at ss 125 C wire 1 (ring bench by hand), at N = 18 in band
   1 locked at 0.225 V, just above vref_lo, where the band's tuning had a slope of 0.25 of f per volt below vref_lo
   against 0.54 in band 2 next to it. A band's real curve can't differ that much from its neighbour's: with 0.3 ns
   of settling, and 0.7 ns after a switch of bank bit 2 or 3, single readings sat up to 2.2 % (typically 0.4 %) from
   those of a run with twice the settling, and the window's lowest 43 mV carry only 1 to 2.5 % of a band's frequency.
   With twice the settling the segments' slopes run smoothly from band to band (0.42, 0.42, 0.53, 0.56 of f per volt
   below vref_lo in bands 0 to 3) and the same point reads 2.78 MHz; 2.4 cycles a segment instead of 1.2 read 2.78
   MHz as well, at 1.3 times the CPU of the longer settling, which the bench now uses. The ring bench's CPU rose by
   about a third. What was left was real: the bias cell's current rose half as fast at 0.18 V as in the window's
   middle (next note).

V-to-I mirror in triode at the window's bottom
   Third attempt at row bandwidth_min_temp. With 100-fin mirrors the nmos diode that takes the pmos V-to-I's current
   held vsub at 0.34 V at ss 125 C, so at vctrl 0.15 V Nvtoi_p had 23 mV across it and worked in triode: a DC sweep
   of the bias cell alone gave 0.52 of the mid-window slope of the vbn current at 0.18 V. At 400 fins for all four
   V-to-I mirrors (same length) that is 0.79 at ss 125 C; at ss -40 C it stays near 0.66 at the bottom and 0.70 at
   the top, where the pmos alone and the nmos alone carry the slope. Ring bench by hand with both changes:
   bw_min_mhz 3.63 at ss 125 C wire 1 (2.57 before), 3.99 at ss 125 C wire 2, 3.13 at ss -40 C wire 2 (2.96), 4.20
   at ff 125 C wire 1 and 3.26 at ff -40 C wire 1, but 2.84 at ss -40 C wire 1 (2.68), where N = 19 locks band 2 at
   0.470 V near the window's top with 0.50 of f per volt against 0.77 between the taps. gain_min rose from 0.514 to
   0.537 (ff 125 C wire 1) and gain_max from 0.810 to 0.822 (ss 125 C and -40 C wire 1), a spread of 1.53 against
   1.58. Noise bench at tt wire 1: 2.71 ps (2.69 before). Row bandwidth_min_temp stays listed after three attempts;
   next: a V-to-I whose two halves overlap further at the window's ends.

Pump check without a start at tt -40 C
   The ring bench now measures the pump at its own point, and at tt -40 C all three starts of the pump deck collapsed
   their time step at node up. A fourth start, the supply ramp at a 20 ps maximum step, runs through there at about
   90 CPU seconds.

Ring on one pair of shared rails
   Each stage had its own pmos and nmos starve source, so its rails floated between two currents (see Ring stage
   rails float under threshold mismatch). The ring now has one pair of rails for all five stages, in the leaf cell
   ring_rails: an nmos source from vbn on vns, a pmos source on vps whose gate comes from a five-transistor amplifier
   that holds (vps + vns) / 2 at the interpolators' switching threshold, about vdd / 2 (sensed through two 40 kOhm
   resistors against a self-biased copy of the interpolators' inverter, see Rails' reference at the interpolators'
   threshold), and one 1.5 pF capacitor across the pair, the five stages' former 300 fF each. The amplifier's tail mirrors vbn, so it
   runs at about a thirtieth of the ring's current and is off while the bias cell is. An offset in a source, the
   amplifier or the bias cell now moves the whole ring's current and so only its frequency, which the loop retunes.
   The stage's inverters (160 fins) and keepers (60 fins) are drawn as fingers of 4 and 2 fins. The rails sit at 0.52
   and 0.18 V at tt (band 0, vctrl at vdd / 2) and at 0.49 and 0.18 V at ss 125 C, so each source keeps about 0.17 V.
   The amplifier's pair and loads are 36 fingers of one fin each (see Rails' amplifier offset against the
   interpolators), and a 100 fF Miller capacitor from pgate to vps splits the poles at pgate and at the rails. The
   ring was flattened into a by-hand deck of the cells of commit 822266f (vctrl = vdd / 2) and 50 uA drawn from vps in a
   step: the amplifier's output, read as its mean over each ring period, overshoots its final move by 0.5 to 5 % at
   tt 25 C wire 1, ss 125 C wire 2 and ff -40 C wire 1, at band 0 and at band 15, which a second-order loop gives for
   a phase margin of 65 degrees or more, and the period then holds within 0.04 ps.

Rails' compensation against a supply of 0 V
   The amplifier's compensation capacitor first went from pgate to vdd. A deck started with uic from a saved state
   gives each capacitor the difference of its nodes' saved voltages, and vdd, a driven node, is not among them, so
   the capacitor started with the saved pgate against 0 V and pgate started 0.34 V above the supply: the pmos source
   turned off, the rails collapsed and the ring stopped (steps bench, tt wire 1). The devices' own charges do the
   same from uic: the pmos source's gate and the ring's pmos devices, whose bulk is vdd, dropped the rails' common
   mode by 0.26 V at the start and the first period by 22 ps, and the steps bench's restarted runs then missed their
   0.1 % settling. As the loop bench already does, a run from a saved state now starts from an operating point with
   every saved node held, and settles within 0.01 ps a period after 0.8 ns. A capacitor from pgate to vss made the
   loop ring (30 % overshoot at tt with 100 fF), because pgate is the loop's second pole, and without any capacitor
   the rails held a 500 MHz oscillation at band 15 at ff -40 C (the period swung between 381 and 400 ps, and the ring
   bench's band gains scattered from 0.61 to 0.88); the Miller capacitor across the pmos source cured both.

Rails' amplifier offset against the interpolators
   The taps swing between the rails, 0.18 to 0.52 V at tt, and not between the supplies, so the interpolators' input
   devices are never quite off and the odd interpolator's mixing depends on where the swing sits against their
   threshold. Moving the amplifier's reference by 10 mV moved the seed-free even steps from +0.25 to +0.97 ps and to
   -0.43 ps (tt wire 1, band 2 at 5.0 GHz, by hand). With an 8-fin pair and 4-fin loads, each drawing the full 15 mV,
   every seed of the steps bench shifted all even steps against all odd ones by up to 2.5 ps, and the random sigma
   was 1.47 ps (tt wire 1). The pair and loads are now 36 fingers of one fin each, which holds the amplifier's offset
   near 5 mV at the capacitance of a few fins.

Bank steps inside the calibration taps
   The binary bank's largest step could be 1/1.3 of a band's span over the window, wider than the span between the
   calibration taps, so some targets had no band whose taps bracket them (ss -40 C, N = 19 locked 38 mV above
   vref_hi). The bank is now fifteen thermometer segments a stage output, which the controller's band_decode switches
   in order (band b switches segments 0 to b - 1 in). Segment k is 3.1 fF x 1.08^k behind a switch of 1.2 fins a
   femtofarad, rounded up. At 0.77 fins a femtofarad, the binary bank's ratio, segments 0 and 1 had 3-fin switches
   and segment 2 a 4-fin one, and the step from band 2 to 3 was 0.101 in ln f against 0.083 from band 0 to 1 (ss 125
   C wire 2, ring and tap loads by hand): the switches' resistance left the first capacitors partly out. With larger
   switches the steps run smoothly, and the first segments are the smallest because band 0 has the least gain and so
   the narrowest tap span (0.151 in ln f at ss 125 C against 0.19 for the middle bands). The ring bench prints
   step_tap_ratio, the largest step over the narrower tap span of the two bands it joins, under project row bank_step
   (at most 0.6).

Range of a thermometer bank over corners
   Fifteen steps of about 1.07 span about 2.8 in frequency, and on the first cut of the shared-rails ring (120-fin
   inverters, 30-fin keepers and 6 fF a stage output that scales with cscale) band 0 ran 1.55 times faster at ff -40
   C than at ss 125 C. With band 0 at vref_hi at 6.2 GHz at ss 125 C wire 2, band 15 at vref_lo stayed at 3.0 GHz at
   ff -40 C wire 1, so no single speed met both cal_reach rows (by hand, ring and tap loads). The spread was cut
   where the range needs it. The fixed 6 fF load, an ideal capacitor and so 35 % larger at ss than at ff, was
   dropped, and the inverters went from 120 to 160 fins, which sped band 0 by 21 % at ss 125 C and by 9 % at ff -40
   C: the ratio of band 0 at vref_lo at ff -40 C to band 0 at vref_hi at ss 125 C fell from 1.34 to 1.20. Keepers of
   60 fins slow every corner alike, and the rails' nmos source at 0.79 of the vbn diode's fins sets the speed between
   the two ends. The table gives band 0 at vref_hi and band 15 at vref_lo at each point (ring bench by hand, commit
   9f15ac4), against the 5.05 GHz and 2.475 GHz of the cal_reach rows.

   ======================  ============================  ============================  ================
   Point                   Band 0 at vref_hi (GHz)       Band 15 at vref_lo (GHz)      step_tap_ratio
   ======================  ============================  ============================  ================
   tt -40 C wire 1         6.505                         1.709                         0.466
   tt -40 C wire 2         6.483                         1.679                         0.480
   tt 125 C wire 1         6.479                         1.664                         0.520
   tt 125 C wire 2         6.464                         1.634                         0.535
   ss -40 C wire 1         5.581                         1.335                         0.520
   ss -40 C wire 2         5.561                         1.313                         0.532
   ss 125 C wire 1         5.444                         1.194                         0.548
   ss 125 C wire 2         5.429                         1.174                         0.559
   ff -40 C wire 1         7.504                         2.225                         0.407
   ff -40 C wire 2         7.480                         2.182                         0.421
   ff 125 C wire 1         7.604                         2.314                         0.466
   ff 125 C wire 2         7.588                         2.269                         0.483
   ======================  ============================  ============================  ================

Phase noise
-----------

Bias chain noise ten times the budget
   The noise bench on the calibrated loop as it first landed (one stage of 24 fins, 48.4 uA a stage, 0.17 mW) gave
   19.8 ps at tt wire 1 and 21.6 ps at ss wire 2 (limit 4.0). The bias chain gave 19.6 and 20.7 ps of it (222 nV/rtHz
   at vctrl at 10 MHz against R1's 8.9 nV/rtHz), the ring's devices 2.42 and 6.22 ps, the pump in its reset pulse 0.99
   and 1.20 ps, and R1 0.68 and 0.81 ps. The largest bias terms at tt were the fixed share's reference path: Nmirror
   10.4 ps alone, Nsense 9.3 ps, Nbias_diode 9.0 ps, Rbias 5.7 ps and Nfixed 4.3 ps, because a 10.5 uA core was copied
   five-fold into the stages' current.

Ring and bias scaled for noise
   Every device and capacitor of the stage went to five times the first cut (120-fin inverters and starve devices,
   30-fin keepers at 40 nm, 300 fF decoupling, a 7.8 fF bank unit), about 1 mA of starve current and 0.67 mW at the
   5.0 GHz lock point. The reference core now carries forty Iunit (Rbias 583 Ohm), and the fixed share is a 100-fin
   copy of the core's gate into a degenerated 1:1 pmos pair at 80 nm, so no small device is multiplied into the
   ring's current. The V-to-I has ten times the devices with a tenth of the degeneration, its mirrors are at 80 nm,
   and the vbn and vbp diodes are two stages' size. Iref, the taps and the pump are unchanged. With a small deck of
   the bias cell driving five stages' starve devices (tt, vctrl 0.35 V, .noise) the summed starve current's relative
   noise fell from 2.55e-7 to 4.4e-8 /rtHz at 1 MHz. In the sign-off run of commit c94d4b3 the noise bench gives 5.20
   ps at tt wire 1: bias chain 4.13 ps (45 nV/rtHz at vctrl at 10 MHz), ring 2.97 ps, pump 0.79 ps and R1 0.73 ps. The
   largest bias terms are now the vbn diode (1.87 ps), the fixed-share sink (1.59 ps), the core's sense device (1.48
   ps) and the tap divider through the core's amplifier (Rtop, 1.15 ps). The worst point is ss wire 1 at 10.21 ps,
   where the ring's share is 9.42 ps and the bias chain's 3.68 ps, and ff gives 4.55 to 4.57 ps. The bias cell draws
   1.71 mW. Row jitter stayed listed with this first attempt; the ring's 9.42 ps at ss came from the kick fit (see
   Impulse sensitivity not repeatable between kick runs).

Low-pass on the fixed share not built at first
   An RC at the fixed share's gate with its pole at 100 kHz or below would remove the sink, core and divider terms,
   about 3.2 ps of the 4.13. Three tries failed. A value written 2M is 2 milliohm to SPICE (2Meg is meant). At 2 MOhm
   and 1.2 pF the resistor's own noise, only divided by the pole's ratio, was larger than what it filtered. A 50 kOhm
   and 48 pF filter's 2.4 us time constant left the gate near half the supply through every bench's few nanoseconds
   of warm-up (band 0 ran at 3.8 GHz instead of 7.8 GHz at tt, and the ring bench found only six tap edges), and a
   1 GOhm resistor with a small capacitor drops 173 mV of a 200-fin pmos's gate leakage at 125 C. Mended by the
   filter behind a start bypass (next note).

Fixed share filtered behind a start bypass, chain at the ring's current
   Second attempt at row jitter. The resistor's current noise into the capacitor, sqrt(4kT/R) / (2 pi f C), falls
   with R at a given C, so the filter is 2 MOhm with 8 pF (pole near 10 kHz, 1.8 nV/rtHz at 1 MHz) between the
   fixed share's diode and its output pmos's gate, with the capacitor to vss. A transmission gate bypasses the
   resistor while the new port fast is high; the sequencer drives it (bias_fast) through its start wait of 512 ns,
   and the gate settles through the bypass with a time constant of about 15 ns (see the next note). Benches that
   start with uic hold fast low and
   start the gate at the bias cell's own operating point (an .ic from ``characterise.filter_start``), the start-up
   bench holds fast high as the start wait does. The vbn diode was the largest term left, because it carried two
   stages' current and the ring mirrored it 5 to 2: the whole chain after the core (fixed share, V-to-I with a
   twenty-fifth of the first cut's degeneration, its mirrors, and the vbn and vbp diodes) now runs at the five stages'
   current, 1 to 1 into the starve devices. By hand on this circuit (noise bench, every corner and wire) row jitter
   is 2.40 to 2.75 ps: 2.69 ps at tt wire 1 (ring 1.56, bias chain 1.92, pump 0.79, R1 0.73) and 2.75 ps at ss wire 2,
   the worst (ring 1.51, bias 1.81, pump 1.18, R1 0.78), 2.40 to 2.42 ps at ff. The largest bias terms at tt wire 1
   are the vbn diode (1.17 ps), the filter resistor (0.71 ps), the vbp sink (0.56 ps) and the fixed share's source
   resistor (0.55 ps). The ring's phase noise at 1 MHz is -86.4 dBc/Hz and the bias chain's -84.3 dBc/Hz at tt wire 1,
   so the chain still adds more than a third of the ring's own; the row has 1.25 ps of margin. The sign-off run of
   commit 477a67e gives the same: 2.44 to 2.83 ps at the six points, 2.71 ps at tt wire 1 (ring 1.56, bias chain 1.93,
   pump 0.80, R1 0.74) and 2.83 ps at ss wire 2 (ring 1.53, bias 1.88, pump 1.21, R1 0.82).

Start-up check misread a ring that slows as its gate charges
   From power-up the fixed share's filtered gate charges from 0 V through the 8-fin bypass, so the fixed share starts
   full and the ring slows as the gate rises: in the start-up bench at ff -40 C wire 1 the ring's period grew from
   80 ps at the release to 98 ps at the end of the run, a time constant of about 15 ns fitted to it (the sequencer's
   start wait is 512 ns). fb_ok judged every fb period against the ring's mean period over the whole run, so a divider
   that counted right read 9.17 to 10.58 ring periods and missed the 5 % tolerance at ff wire 1 and 2 (clean-clone
   sign-off of commit 6eef2f1; tt passed at 9.55 to 10.31). Each fb period is now judged against the ring's mean
   period inside it, which is what n ring periods means; a test gives a ring drifting as this one does, with a right
   divider and with one count dropped or added.

Held ring without an operating point at ff
   The noise bench holds the ring at points of its cycle for .noise. With a 1e12 Ohm shunt on the floating bank nodes
   every held point reached its operating point only through ngspice's transient start, and at ff -40 C wire 1 one
   point failed. With 1e9 Ohm the operating point converges directly (the noise into ph0's holder moved under 2e-5
   against 1e10 Ohm, tt wire 1), and each held point now starts from the kick transient's own node voltages, saved
   at that moment, with a second start of more gmin and source steps.

Impulse sensitivity not repeatable between kick runs
   Kicks of one sign gave an ISF mean near 1.3 at ss wire 2, because a steady shift reads as a longer period, so the
   kicks alternate in sign and each shift is fitted against a period and slow drift fitted over the whole run. Even
   so, at tt wire 1 on the same held points 12 kicks gave the ring's L(1 MHz) as -81.9 dBc/Hz and 20 kicks -76.6
   dBc/Hz, and at ss 125 C wire 1 the ISF's rms read 0.73 against 0.29 at tt, which made the ring's share 9.42 ps
   there (sign-off run of c94d4b3). Cause: the quiet stretch and the first kicks began 2 ns into the run, while the
   ring still sped up after the supply ramp (at ss 125 C wire 1 its period fell from 203.8 ps at 1.9 ns to 199.6 ps
   at 3.1 ns), and the fit's quadratic drift can't follow that, so the kicks' shifts took it up. The quiet stretch
   now starts at 4 ns. On the circuit of that run the ring's share became 1.54 ps at tt wire 1 and 1.53 ps at ss wire
   1 (ISF rms 0.21 and 0.18, implied figure of merit -162 and -163 dBc/Hz), and 12 and 20 kicks now agree within
   0.06 dB at tt wire 1 (-86.43 and -86.37 dBc/Hz at 1 MHz, by hand on the chain at the ring's current). The bench
   keeps 20 kicks, the plan's least count, and 16 held points.

White noise at the ISF's harmonics
   The noise bench read each ring device's white noise at 1 GHz, the top of the held decks' sweep, and weighted it by
   Gamma squared at the held points. The noise into the held tap is not flat there. At tt 25 C wire 1 the ring
   devices' sum is on average 1.70 times its 1 GHz value at f0 and 1.93, 2.04 and 2.11 times at 2 f0 to 4 f0, and 0.80
   to 1.03 times below 100 MHz, while half of Gamma's power is in its fundamental. Some devices rise with f squared at
   some held points (stage 0's starve nmos at four of them). Each held deck now also runs .noise at f0 to 4 f0, with
   f0 the ring's frequency in the kick transient. For each device the product of Gamma and the square root of its
   spectrum is expanded over the held points, so that the device's own modulation over the cycle stays in the
   weighting. Harmonic n of the product (cosine amplitude c_n) adds c_n^2 / 2 times the spectrum at n f0, held at 4 f0
   above the fourth, and the product's mean adds its square times the white floor a of a + b / f, fitted to the
   spectrum up to 100 MHz in relative least squares. A spectrum flat in frequency gives the earlier figure exactly.
   The flicker term is b / f through the product's mean. It was the spectrum less its 1 GHz value, which left white
   noise in it (twice the fitted flicker at 1 MHz at tt).

   .. list-table::
      :header-rows: 1

      * - Noise bench by hand, point
        - jitter_ps
        - ring (ps)
        - ring at 1 MHz (dBc/Hz)
        - ring_fom_dbc
        - white_h0 to white_h4, white_above_h4
        - white_ratio_1ghz
        - CPU (min)
      * - c0c51c3, tt 25 C wire 1
        - 2.710
        - 1.560
        - -86.27
        - -161.8
        - not printed
        - 1
        - 3.60
      * - 82e7247, tt 25 C wire 1
        - 2.811
        - 1.730
        - -85.38
        - -160.9
        - 0.245, 0.566, 0.076, 0.052, 0.028, 0.033
        - 1.294
        - 3.35
      * - 82e7247 with 12 kicks, tt 25 C wire 1
        - 2.773
        - 1.667
        - -85.70
        - -161.2
        - 0.250, 0.576, 0.082, 0.044, 0.025, 0.023
        - 1.301
        - 2.80
      * - c0c51c3, ss -40 C wire 1
        - 2.742
        - 1.359
        - -88.00
        - -164.5
        - not printed
        - 1
        - 3.80
      * - 82e7247, ss -40 C wire 1
        - 2.829
        - 1.528
        - -87.01
        - -163.5
        - 0.235, 0.598, 0.062, 0.047, 0.032, 0.026
        - 1.360
        - 3.77

   The white term is 1.29 times the 1 GHz reading at tt and 1.36 times at ss -40 C. With its mean also read at
   1 GHz it would be 1.36 times at tt, as the design review estimated, but the floor below 100 MHz is lower. The
   figure of merit takes the free ring's L(1 MHz) and the ring's own power, measured from its supply current over
   the quiet cycles of the kick transient (0.705 mW at tt, 0.557 mW at ss -40 C). The second .noise adds 4 to 7 CPU
   s a point. The CPU times are this machine's, on which the bench before the change already took 3.60 and 3.80
   minutes against the 3.5 budget, and equal kick transients differed by 15 s between runs.

   Twelve kicks in place of twenty would save about 30 CPU s a point, but at tt 25 C wire 1 they gave the ring
   -85.70 dBc/Hz at 1 MHz against -85.38 dBc/Hz (0.32 dB, 3.6 % of the ring's jitter), outside 0.06 dB and 1 %. The
   ISF interpolated from twelve phases differs from that of twenty mostly at its steep edges, so the bench keeps 20
   kicks. The kicked nodes are a list that holds ph0 alone, and the bench stops if another node is listed before its
   noise is weighted.

Stage devices counted on both the tap and the rail
   The first noise bench on the shared rails weighted the noise into each held node by that node's ISF and added
   the nodes as if independent. At tt 25 C wire 1 (commit 10218dc, 12 kicks of 0.1 fC on each rail) that gave 5.36
   ps: 3.30 ps from ph0 and 3.66 ps from the rails, most of the latter from the stages' input devices. A channel
   between a tap and a rail carries one current into both, so the charge that leaves ph0 reaches the rail, and the
   two ISFs (means -0.113 on ph0 and -0.254 on vns) partly cancel instead of adding in power. Mended by the held
   decks' cross spectra and each device weighted over the three nodes at once (next note): the stages then give
   1.16 ps at tt, against 4.95 ps for the ring with the three nodes added as independent
   (jitter_ring_nodes_alone_ps).

Rail kicks under the fit's floor at 0.1 fC
   With the tap's 0.1 fC the rails' kicks moved the ring by about 87 fs on vns and -1.5 to +2.8 fs on vps, whatever
   the charge's sign, so vps's ISF was the fit's floor, and reading the rails at four cycles instead of six moved
   their shifts by 2.3 %. The rails now take 1 fC (under 1 mV on a rail), which takes the settling figure to 0.2 %
   and vns's scatter to about 1 %. vps stays at the floor (next note).

Kick fit on a ring still settling at ss -40 C
   At ss -40 C wire 1 (commit cbe3c5d) the bench gave 37.7 ps, 37.1 ps of it from the rails cell's amplifier and
   vdd / 2 divider. The period between 4 and 5 ns, the quiet cycles that anchor the fit, wandered by 0.57 ps rms about
   a mean 0.4 ps long, so the fitted train missed edges by 0.39 ps and vps's kicks read -526 to -216 fs on a trend.
   The fit passed, because it allowed a hundredth of the period. It now also fails when an edge strays by more
   than a quarter of the kicks' rms shift (under 1 % of it at tt 25 C wire 1), and the quiet cycles start at 6 ns.

Noise on the shared rails
   The ring's five stages draw their current from one pair of rails (ring_rails), so the noise bench kicks vps and
   vns as well as ph0 and holds all three in the held decks. The rails' kicks (20 a rail, 1 fC, alternating in
   sign, one every seven cycles) are read six cycles after each, where a tap kick is read after two. The held decks
   read .noise into the holder of ph0, vps and vns and into the difference of each pair of holders, which gives each
   device's cross spectra between the three nodes. Each device is then weighted over the three nodes at once:
   Gamma_ph0 h_ph0 + Gamma_vps h_vps + Gamma_vns h_vns, with the signs that the cross spectra give, and then into
   harmonics and 1/f as for the tap alone. A device with its own noise into ph0 counts for each of the ten taps, a
   device of the rails cell counts once, and the other stages' devices are left to the ten taps' count.

   The bias cell reaches the ring only through vbn (the rails' nmos source and the amplifier's tail). The held decks
   hold vbn by a noiseless source, so the bias chain is counted once, as a vctrl-referred noise through the ring
   current's gain from vbn, and the rails cell's own devices are counted once, through the rails' kicks. The gain
   from vbn is read by .ac at one held point and must agree with the secant of two operating points 1 mV apart
   within 2 % (14.68 mA/V at tt 25 C wire 1). The two paths see the same current: the ring's frequency for 1 uA
   into vns from the vns ISF's mean, over that from kvco and the ring current's gain from vctrl, is 0.865 at tt
   (vns_gain_ratio).

   The vns ISF is flat over the cycle (mean -0.2535, rms 0.2535 on the tap's q_max at tt), because the rails'
   decoupling and the sources hold the charge for several cycles. The vps ISF is below the kick fit's floor: its
   kicks shift the ring by -4 to +14 fs whatever their charge's sign, against 865 to 886 fs on vns (0.1 % to 1.6 %),
   which fits a common-mode loop that takes a charge on vps out through the pmos source within the cycle. Reading the rails two cycles sooner
   moves their shifts by 0.2 % to 0.4 % (rails_settling_change), so six cycles are enough.

   .. list-table::
      :header-rows: 1

      * - Noise bench by hand, commit and point
        - jitter_ps
        - ring_fom_dbc
        - ring (ps)
        - rails (ps)
        - bias (ps)
        - bias and rails (ps)
        - pump (ps)
        - R1 (ps)
        - CPU (min)
      * - 8aa430a, 12 rail kicks, tt 25 C wire 1
        - 2.841
        - -160.05
        - 1.164
        - 1.533
        - 1.772
        - 2.343
        - 0.806
        - 0.759
        - 9.90
      * - 8aa430a, 20 rail kicks, tt 25 C wire 1
        - 2.890
        - -159.66
        - 1.177
        - 1.612
        - 1.772
        - 2.395
        - 0.806
        - 0.759
        - 14.10
      * - f410f74, 12 rail slots, tt 25 C wire 1
        - 2.770
        - -160.41
        - 1.190
        - 1.445
        - 1.731
        - 2.255
        - 0.796
        - 0.736
        - 7.58
      * - f410f74, 12 rail slots, ss -40 C wire 1
        - 3.052
        - -161.13
        - 1.352
        - 1.638
        - 1.820
        - 2.449
        - 0.976
        - 0.732
        - 7.75
      * - f410f74, 12 rail slots, ss 125 C wire 2
        - 3.547
        - -159.11
        - 2.039
        - 1.569
        - 1.889
        - 2.456
        - 1.257
        - 0.901
        - 7.17

   Ring is every stage device over the tap and the rails, rails the rails cell's devices. The tt runs start their
   quiet cycles at 4 ns, as the bench did before commit f9fa7be, and were not run again at 6 ns. The rails' term is
   nearly all the nmos source (1.429 ps at tt with 12 and 20 kicks alike). The rest of it (0.55 ps with 12 kicks,
   0.75 ps with 20, mostly the divider that sets vdd / 2, the sense resistor and the amplifier) is vps's ISF at the
   fit's floor times those devices' noise into the held vps, which the open common-mode loop makes large, so it is
   an upper bound. It is also what moves the rails' term from 12 to 20 kicks by 0.53 dB at 1 MHz (5 % of its
   jitter), outside 0.06 dB and 1 %, so the bench keeps 20 kicks on each rail.

   The five largest bias terms at tt 25 C wire 1 (same runs) are the vbn diode (Nvbn_diode, 1.164 ps), the fixed
   share's filter resistor (Rfilter, 0.687 ps), the fixed share's source resistor (Rfixed_source, 0.532 ps), the
   fixed-share device (Nfixed, 0.496 ps) and the V-to-I's subtracting diode (Nsub_diode, 0.434 ps). The bias chain
   gives 1.77 ps and the chain and rails together 2.34 to 2.40 ps at tt, against 1.5 ps in the budget. The vbn diode
   and the rails' nmos source form one mirror, whose two devices' flicker adds: the diode alone at zero would leave
   the chain at 1.34 ps and the chain and rails at 2.03 to 2.09 ps, so the source (40 nm, 512 fins) needs its share
   of the change.

   At ss 125 C wire 2 (commit cbe3c5d, 20 rail kicks, quiet cycles from 4 ns) the bench gives jitter_ps 3.756
   (ring 2.035, rails 2.061 of which the nmos source 1.590, bias 1.950, pump 1.023, R1 0.932 ps, figure of merit
   -157.8 dBc/Hz, 10.5 CPU minutes). Its rails' kicks read a shift of +65 to +119 fs on vps and a common +115 fs on
   vns's whatever the charge's sign, the period's ambiguity with a step that every kick shares, which puts vps's ISF
   at 0.0155 rms and its devices' terms at 1.31 ps of the 2.06. ff -40 C wire 1 was not run on these commits.

   The kick transient is 73.5 ns with 20 kicks a rail (56.5 ns of it the rails'), against about 17.5 ns with ph0 alone, and
   takes 644 of the bench's 846 CPU s at tt (lock 96, held decks 88, pump and detector 18). The bench is 14.1 CPU
   minutes a point against its 3.5. Twelve rail kicks would give 9.9 minutes. Because vps's ISF is under the fit's
   floor at every kick, its 20 kicks could go once the common-mode loop's share is bounded another way, which saves
   about a third of the transient.

Rails kicked in shared slots
   The kick transient was the bench's cost, so vps and vns are now kicked in the same slots with orthogonal signs
   (vns + - + -, vps + + - -), and each rail's ISF, nearly flat over the cycle, is fitted as its mean and first
   harmonic through its code. Twelve shared slots take the rails' transient to under a third of twenty kicks a rail. vps's ISF
   stays at the fit's floor, so it is weighted as nil in jitter_ps, and its share is bounded apart: a flat ISF of its
   fitted rms plus two standard errors gives jitter_vps_bound_ps. Weighted so, 12 and 20 slots gave the rails
   cell's term as 1.4335 and 1.4333 ps at tt 25 C wire 1. On the rails' reference at the interpolators' threshold
   (commit f410f74, rows above) the bench takes 7.2 to 7.8 CPU minutes a point, against its 3.5: lock 1.3 to 1.5,
   the kick transient 4.4 to 4.8 and the held decks 1.2 to 1.4 minutes. The bound reads 3.20 ps at tt 25 C wire 1
   and 4.10 and 4.11 ps at ss -40 C wire 1 and ss 125 C wire 2, over the row's 4 ps: the amplifier's and the
   reference's noise into the held vps is large, and whether the common-mode loop passes it to the ring is below
   what the kicks resolve. The largest bias term is still the vbn diode (1.13 ps at tt, 1.25 ps at ss -40 C), and
   the vbn diode was not resized.

Bias mirror's area against its noise
   The bias chain and the rails together give 2.27 ps at tt 25 C wire 1 against the 1.5 ps of the plan (noise bench
   by hand, commit 3fb0d56). At that point only, with 3.32 times the fins at four times the length (the 40 nm
   device's current at vbn 0.30 V, from one-fin devices at each corner), the vbn diode at l=160n and 1992 fins gave
   the diode's term as 1.071 ps against 1.147, the chain and rails 2.211 ps and jitter_ps 2.771 ps. The diode and
   the rails' nmos source both at l=160n (the source 1580 fins) gave the diode 1.142 ps, the source 1.431 against
   1.433 ps, the chain and rails 2.292 ps and jitter_ps 2.835 ps. Thirteen times the area moves the mirror's terms by
   0.6 dB or less, so they are mostly the devices' white noise at the current they carry, not flicker, and area will
   not bring the chain and rails to 1.5 ps. Both devices stay at 40 nm: at 160 nm the fins' ratio against 40 nm runs
   from 3.18 to 3.40 over the corners, so a 160 nm diode against the 40 nm source would move the mirror's ratio by
   up to 3.3 %, and the ring bench's band ends were not run on either change.

Interpolator and phases
-----------------------

Odd step far off with fast taps
   With taps driven by kit inverters the odd step measured 13.4 ps, and with slow edges 8.3 ps, because the two input
   inverters either fight at mid-rail or overlap. Five pmos against four nmos fingers still left the odd step 1.06 ps
   late on the real ring at tt. Equal fingers, centred on ring-driven taps, fixed it (``bench/phases_check.py`` from
   the ring, 0.13 to 0.47 ps over tt, ss and ff at about 5 GHz).

Output pmos dominated the random step
   The slow edge on the shorted node lets the output stage's pmos set the timing. Three output fingers a side cut this
   term.

Larger interpolators stopped the ring bench at ff and -40 C
   For two interpolators' mismatch term of 0.30 ps the inputs and outputs were to go to about four times the first
   cut. With 20 input fingers and 3, 6, 7, 9, 12 or 15 output fingers, or 8 and 6, the ring bench stopped on a
   collapsed time step at vctrl 0.8 to 3.4 ns into its start at ff -40 C wire 1, with or without KLU, and on the first
   cut's ring as well; a 1 fF load on the output or 3 fF on mid did not help, and the waveforms show a few mV of
   trapezoidal ringing on the outputs and the mux-input stand-in. The cause is not found. The interpolator keeps
   8 input and 3 output fingers, which run at every point tried, so the step budget's interpolator term is still
   above 0.30 ps.

Phase steps
-----------

Ring stage rails float under threshold mismatch
   Each ring stage's local rails (vps, vns) sit between two starve devices that both run as current sources, so their
   common mode is set only by the balance of the two currents. With delvtrand drawn on every transistor at 15 mV a
   finger, each 120-fin starve and inverter device first drew the full 15 mV because it was a single instance, and no
   seed at tt wire 1 gave twenty ordered steps at 5.0 GHz: ten stopped the ring or held a tap, eight could not be
   retuned within 0.5 %, one put p3 ahead of p2 and one did not settle (steps bench, commit dacfbe2). At ss wire 2
   and ff wire 1, 19 of 20 seeds failed and the one left was 12.8 and 6.3 ps off. By hand at tt wire 1, +15 mV on
   stage 0's starve nmos alone moved its vns from 0.164 to 0.056 V and the period from 200 to 222 ps.
   The ring stage's devices of 30 fins or more were then drawn as fingers of 3 and 4 fins, as a layout would place
   them, which left the ring bench's figures within 0.01 % (tt 25 C wire 1), and still all 20 seeds failed at tt
   wire 1. With the bias cell's devices of 40 fins or more as fingers of 4 as well, which left the noise bench's
   jitter at 2.71 ps (tt wire 1), 14 to 19 of 20 seeds still failed at the six points: some stopped the ring and the
   others stayed 0.5 to 4 % off after retuning. The seeds that passed gave worst step errors of 3.69 to 9.82 ps and a
   random sigma of 1.63 to 3.16 ps against the 0.55 ps of the step budget (sign-off run of 97d4e5d). Three retunings
   with longer settling gave the same 15 failures at tt wire 1 for 1.7 times the CPU, so the bench keeps one. The
   fingers were not kept: the ring's 0.01 % move took the loop bench's model_err_pct at tt wire 1 from 15.9 to 21.8 %
   and its model_gain_err_pct from 32.3 to 94.9 %, over the 20 % rows (same sign-off run), which shows how little the
   ten cycles' agreement has to spare against the model's anchored ring speed. The stage needs rails whose common
   mode is held, which is a redesign of the ring stage and its bias.

Odd steps short without mismatch
   Without mismatch the even steps (p[2i] to p[2i+1]) are long and the odd ones short: +0.92 and -0.93 ps at
   tt wire 1, +1.05 and -1.07 ps at ss wire 2, +1.08 and -1.12 ps at ff wire 1 (steps bench, commits dacfbe2 and
   dda65f7), against 0.3 ps in the step budget. The cause and the fix are in the next note.

Even and odd outputs
   The odd interpolator's inputs are T/10 apart. For those 20 ps its mid node is pulled down by a's eight fingers
   against b's eight pmos fingers, which are still on, whereas the even interpolator's tied inputs pull mid with all
   sixteen at once. Mid's threshold crossing is not linear in the input timing, so the odd output came about 1 ps
   after the midpoint of its even neighbours, and more where the interpolator is fast against the taps (ff). Every
   even step (p[2i] to p[2i+1]) was therefore about 1 ps long and every odd step as much short.

   The even phases now come from a cell of their own, interp_even, whose output comes later by about as much. One of
   the sixteen input fingers a side is moved from the own tap a to the next tap b, and its pmos, still on while mid
   falls, holds the edge back. One gate finger a side on mid adds the rest as load. Each tap still drives 32 input
   fingers (fifteen and one of two even interpolators, eight of each of two odd ones), so the ring's load stays as it
   was. The cuts below were made at tt wire 1 with the steps bench's seed-free run alone (``blocks.py steps_free``,
   by hand); the delay is the drop of even_err_ps from before.

   ======================================  ================  ==========================================
   Even interpolator (fingers on a, b)     Delay at tt (ps)  Note
   ======================================  ================  ==========================================
   15, 1                                   0.73              0.68 at ff and 0.81 at ss, wire 1
   15, 2                                   1.37
   14, 1                                   0.88
   13, 1                                   1.03              ff wire 1 not retuned, see below
   15, 1 and one nmos held off on mid      0.76
   15, 1 and one gate finger a side        1.00              kept: 0.94 at ff and 1.13 at ss, wire 1
   ======================================  ================  ==========================================

   Cuts with fewer than 32 fingers on a tap lighten the taps. With 13 and 1 the seed-free run at ff wire 1 came out
   2,120 ppm fast, over the bench's 0.2 % retuning threshold, and its one retuning overshot to -6,308 ppm, so the bench
   stopped there. Before the change that point ran 1,918 ppm fast, so a lighter tap load readily crosses the
   threshold. The 0.3 ps limit leaves a delay of 0.68 to 1.27 ps at tt wire 1, 0.78 to 1.36 ps at ss wire 1 and
   0.87 to 1.43 ps at ff wire 1, the tightest point, where the kept cell gives 0.94 ps.

   Seed-free errors in ps (even_err_ps, odd_err_ps, even_odd_err_ps), before (commit eb8d8a5, interpolators as in
   c0c51c3) and after (the circuit of commit 7a50cdd), steps bench's seed-free run by hand at each point:

   =========  =======================  =======================
   Point      Before                   After
   =========  =======================  =======================
   tt wire 1  +0.973, -0.979, 0.979    -0.025, +0.020, 0.025
   tt wire 2  +0.961, -0.967, 0.967    -0.043, +0.037, 0.043
   ss wire 1  +1.058, -1.077, 1.077    -0.071, +0.052, 0.071
   ss wire 2  +1.095, -1.113, 1.113    -0.038, +0.018, 0.038
   ff wire 1  +1.133, -1.171, 1.171    +0.195, -0.233, 0.233
   ff wire 2  +1.083, -1.121, 1.121    +0.151, -0.190, 0.190
   =========  =======================  =======================

   even_odd_err_ps is the larger of the two magnitudes. At exactly 5.0 GHz the even and odd errors are equal and
   opposite, and the 0.03 to 0.2 % frequency error that the bench leaves after retuning moves each by at most 0.02 ps.
   The whole steps bench at tt wire 1 (commit 6ced7bb) printed even_odd_err_ps 0.025 and systematic_err_ps 0.052 ps
   against about 1.0 ps before, and all 20 seeds failed, as they did at commit dacfbe2 on the same ring stage (Ring
   stage rails float under threshold mismatch).

   A load on the taps slows the ring as much as its edges, and the bench retunes the ring to 5.0 GHz, so loads are
   no clean sweep of the edge rate. A first edge-rate run with 2 and 5 fF on every tap was not retuned within four
   retunings (+3.3 %) or did not oscillate steadily in its first window. ``make steps-edges`` therefore drives the
   measured interpolators from copies of the taps, sharpened about mid-swing within the taps' own swing or slowed
   through a resistance, while a second set of interpolators with its own mux inputs stays on the taps as their
   load. With plain copies the run gives the seed-free figure of the direct deck (0.033 ps with the longer settling of
   this run). The taps' 20 to 80 % rise time is 18.2 ps (tt wire 1, make steps-edges, commit e439350):

   ==================  ================  ===============  =================
   Interpolator input  Rise time (ps)    Of the taps'     even_odd_err_ps
   ==================  ================  ===============  =================
   sharpened           12.96             0.71             0.064
   taps as they are    18.21             1.00             0.033
   slowed              24.52             1.35             0.109
   ==================  ================  ===============  =================

   A first sizing of the copies, 0.64 and 1.90 of the taps' rise time, gave 0.187 and 0.179 ps. The even output
   comes slightly late whichever way the edges move, and the error stays within 0.3 ps.

   Each tap drives the same fingers as before, but the finger on the next tap switches after its mid has, which
   presumably changes the Miller charge that the tap sees. The ring bench at tt 25 C wire 1 gave band 0 at 6.3170 to 7.7454 GHz before (phases as in c0c51c3) and
   6.3222 to 7.7520 GHz after (commit e439350), 0.08 % faster. f_low_ghz went from 1.3791 to 1.3796 GHz,
   overlap_min from 0.3197 to 0.3184, phase_spacing_err_pct from 1.65 to 1.87 % and icp_min from 27 to 26. The
   seed-free steps runs after the change came out 1,930 and 1,947 ppm fast at ff wire 1 and 2, within 70 ppm of the
   bench's retuning threshold. The startup bench at tt wire 1 gave fb_ok 1 with interp_even (commit
   d70d0f3).

Even and odd outputs on the shared rails
   On the shared rails the taps swing between 0.18 and 0.52 V, and the interpolators' mixing depends on where that
   swing sits against their switching threshold (see Rails' amplifier offset against the interpolators). With the
   rails' midpoint held at vdd / 2 by a resistor divider and interp_even as above (commit 822266f), the seed-free
   even error was -0.69 ps at tt wire 1, -0.13 ps at ss 125 C wire 1 and -0.63 ps at ff -40 C wire 1 (steps bench's
   seed-free run by hand). The interpolator's threshold sits 12.6, 6.5 and 17.5 mV under vdd / 2 at those points
   (an 8 + 8 fin inverter with its input tied to its output, by hand), so the midpoint sat 11 mV nearer the
   threshold at ss than at ff, and at about 0.7 ps for 10 mV no single delay in the even path held all three within
   0.3 ps.

   The amplifier's reference is now a self-biased copy of the interpolators' inverter (16 one-fin fingers a side at
   20 nm, 80 uA at tt), so the rails' midpoint follows the threshold over corners and temperature. That leaves the
   midpoint 6 to 18 mV under the vdd / 2 of the plan, which moves the ring's speed and not its steps. The even
   interpolator's gate load on mid then set the offset, seed-free even error in ps at tt wire 1, ss 125 C wire 1 and
   ff -40 C wire 1 (by hand): no load +0.31, +0.52, +0.70; one pair a side +0.04, +0.20, +0.44; two pairs a side
   -0.21, -0.10, +0.19. The spread over corners stays about 0.40 ps whatever the load, so two pairs, which centre
   it, are kept. With two pairs wire 2 gave -0.20 ps at tt, -0.05 ps at ss and +0.20 ps at ff.

Steps bench on the shared rails
   A seed's draws now move the ring's frequency by -7 to +5 % at tt wire 1, where on the old ring ten seeds of twenty
   stopped it or held a tap. Every seed is therefore retuned. After one retune with 0.6 ns of settling, four of twenty seeds at tt wire 1
   still had periods that varied by 0.25 to 0.29 ps within the window, over the bench's 0.1 % (commit 822266f, with
   the Miller capacitor). With 1.0 ns of settling after a retune tt passed, but two seeds at ss 125 C still varied by
   0.21 to 0.25 ps and at ff -40 C the lock setting's gain left two seeds 0.57 to 0.86 % off after their one retune
   (commit 9f15ac4). A run that has not settled now goes on from its own end, and a second retune takes the secant of
   the first two runs.

One-device step sensitivity
   Each transistor position alone at delvtrand = +15 mV / sqrt(m), which lowers the threshold's magnitude, retuned to
   5.0 GHz and compared with the seed-free run from the same state (make steps-sensitivity, tt wire 1, commit
   dacfbe2, before the fingers, so every large device took the full 15 mV; 2,052 CPU s). The table gives the largest
   change of any step. The nine bias devices with no steps are the sense device, the amplifier's input pair and tail,
   the V-to-I pmos and its mirror, the adder, the vbn diode and the vbp sink.

   ============================================  ===================  =============================================
   Transistor                                    Largest change (ps)  Note
   ============================================  ===================  =============================================
   ring stage starve pmos                        +7.30                step 11
   ring stage starve nmos                        no steps             -0.74 % after three retunings
   ring stage inputs                             -0.62 to -0.79       about -0.47 % off after three retunings
   ring stage keepers                            0.09 to 0.12
   ring stage bank switches, selected bit        +0.20
   ring stage bank switches, other bits          under 0.002
   clock buffer (kit INVx2)                      0.013 at most
   even interpolator (xp0), inputs               0.05 to 0.11
   even interpolator (xp0), output               -0.062               pmos; nmos -0.007
   odd interpolator (xp1), inputs                -0.27                a nmos; b pmos -0.20, others 0.03 to 0.04
   odd interpolator (xp1), output                +0.11                pmos; nmos -0.023
   mux input load                                0.019 at most
   bias: vbp diode                               +2.69                vctrl +262 mV
   bias: amplifier, fixed share, V-to-I nmos     0.03 to 0.10         retuned by 5 to 76 mV
   bias: nine devices of the core and V-to-I     no steps             ring stopped or not retuned within 0.5 %
   bias: start-up, enable, iref, bypass          under 0.001
   ============================================  ===================  =============================================

One-device step sensitivity on the shared rails
   The same table on the ring on shared rails, with every device of 30 fins or more as fingers, so that an instance
   of m fingers takes 15 mV / sqrt(m) (make steps-sensitivity, tt wire 1, commit a36340a, 4,587 CPU s). Every
   position gave twenty ordered steps within two runs, and the seed-free run gave even_odd_err_ps 0.210.

   ============================================  ===================  =============================================
   Transistor                                    Largest change (ps)  Note
   ============================================  ===================  =============================================
   ring stage inputs                             -0.216 to -0.280
   ring stage keepers                            0.023 to 0.037
   ring stage bank switches, segments 0 and 1    0.024 to 0.035       selected at band 2
   ring stage bank switches, other segments      0.005 at most
   rails: nmos and pmos sources                  +0.008, -0.014       the nmos source retuned by -33 mV
   rails: amplifier pair, loads and mirror       0.114 to 0.162       reference side +0.162
   rails: reference inverter                     -0.090 and -0.119    pmos and nmos
   rails: amplifier tail                         -0.020
   clock buffer (kit INVx2)                      0.017 at most
   even interpolator (xp0), inputs               0.006 to 0.175       a nmos -0.175
   even interpolator (xp0), output and load      0.003 to 0.079
   odd interpolator (xp1), inputs                0.045 to 0.312       a nmos -0.312, b pmos +0.232
   odd interpolator (xp1), output                -0.121 and -0.028    pmos and nmos
   mux input load                                0.018 at most
   bias: every device                            0.028 at most        vctrl moved by -20.5 to +25.5 mV
   ============================================  ===================  =============================================

   Every source and bias device now moves the frequency only, so the bias cell's entries fell from up to 2.69 ps to
   0.03 ps at most. The amplifier's devices and the reference inverter are over the 0.1 ps of the plan by up to 0.06
   ps: each is 36 or 16 fingers of one fin, so 15 mV / 6 or / 4 moves the rails' midpoint by 2.5 to 3.8 mV, and the
   even steps move against the odd at about 0.65 ps for 10 mV. Holding each under 0.1 ps needs about 100
   fingers a device in the pair and loads, a larger pgate node whose loop was not rerun, or an odd interpolator less
   sensitive to where the taps' swing sits. The steps bench's seeds, which draw every device at once, stay within
   2.25 ps at its six points.

Tap edge rate on the shared rails
   make steps-edges at tt wire 1 (commit a36340a, 490 CPU s): the taps' 20 to 80 % rise time is 16.0 ps and the
   seed-free even_odd_err_ps 0.206. Inputs sharpened to 11.3 ps (0.71 of it) gave 0.394 ps and inputs slowed to 22.8
   ps (1.42 of it) gave 0.003 ps. The error keeps its sign and grows as the edges sharpen, so the even path's fixed
   delay holds only near the taps' own edge rate: a tap that is 30 % sharper takes the error past 0.3 ps.

Divider
-------

Kit-cell divider too slow to simulate
   A divider of kit flip-flops took 229 s for 2 ns, because of the cells' parasitic networks. The fast part was
   rebuilt in plain transistors.

TSPC flops miscounted from charge sharing
   With the clock device away from the dynamic node, an input changing right after the edge dumped the stack's charge
   onto it. Placing the clock device next to the dynamic node and next to the output fixed it, in the prescaler too.

TSPC outputs float while their clock is low
   They would share charge into a transmission gate, so the logic reads them only through inverters.

Operating point singular at ff and -40 C
   The divider's stacked nodes have no DC path. Its bench ramps the supply under reset and starts with ``uic``.

Load strobe counted five clocks after fb near 11 GHz at ss
   fb passes through more gates than load. The strobe's position is now read at the rate the ring can reach.

Clock source collapsed the time step at 11.2 GHz
   The five-fold ring reaches 9.5 GHz at ff -40 C, so the divider bench starts at 11.2 GHz. At wire 2 the kit
   inverter that shapes its clock collapsed the time step 5.2 ns into the run with a maximum step of a thirtieth of
   the period, with KLU or without (sign-off run of commit c94d4b3, then by hand). Half that step, or gear
   integration, ran through. A trial now retries at half the step, and ff wire 2 gives a margin of 1.42 (by hand).

Counter started from a random state after reset
   Reset holds q1 low, so the counter's flops, clocked by q1b, sit in their evaluate phase through reset, and reset
   held only their outputs. Their middle nodes kept what power-up gave them, and after the release the outputs fell
   towards them: the state nodes drifted to 0.3 to 0.45 V, and the first q1 edge took a state that depended on a few
   ps of the ring's speed. In the loop bench at tt wire 2 the long probe's divider started from state 0 and the main
   run's, at a control voltage 8 mV higher, from state 12, so its first whole period ended 1,595 ps from the probes'
   prediction and the bench failed (clean-clone sign-off of commit 6eef2f1). The two fb edges 0.8 ns apart after the
   release, seen earlier in the loop bench, fit the same fault: a counter that starts from 0 gives one. Reset now also pulls each counter flop's middle node low, one 1-fin
   device each, which holds the output at its reset value until the first q1 edge: 4 ns pieces of the loop deck at
   both control voltages (tt wire 2, by hand) now both count 0, 1, 2 from the release and give their first fb edge
   within 10 ps of each other, and the whole loop bench at tt wire 2 (by hand) gives count error 0, the right sign and
   model_err_pct 2.1 %. The divider bench gives the same margins as before, 1.42 at ff wire 1 and 1.26 at ss wire 2,
   and the mux preset fault of that mux still gave fb_ok 0 at tt wire 1 (by hand). The start-up bench would not have shown the
   fault: with the old divider netlisted into its decks from the sign-off run of commit 477a67e (tt and ff wire 1, ss
   wire 2, by hand) the count started from 0 and the first fb edge came 4 ring rises after the release, as with the
   new one; only the loop bench, whose ring runs through the reset, started it elsewhere.

Multiplexer
-----------

Unequal paths through the output tree
   Plain NAND4 and NOR5 stacks gave 30 ps from p0 and 43 ps from p17, because the internal stack nodes charge through
   the idle inputs' devices. One series stack per rotation of the inputs made every path 39.0 to 39.5 ps.

Enable latch window
   Each enable is a latch transparent while its own phase is low, rather than a flop on the falling edge. At 5.0 GHz
   a +3 jump's new phase is low from 70 to 170 ps after the old phase rises, so the new enable must pass its latch
   before 170 ps.

+3 jump off at ss with doubled wire loads
   In the first cut's CI chain at ss and wire = 2, the fb period after the +3 jump from phase 0 was more than 2 ps
   from (N - 3/20) T, with no lost, extra or runt edge (mux bench, ss, wire 2). The register was clocked by clk_div
   through a NAND and an inverter, and its bit and the enable latch each had a tri-state stage and a reset gate, so
   the register's output changed about 80 ps after the old phase rose at tt and 1.6 to 1.8 times later at ss with
   doubled wire loads, and the new enable landed on the new phase's rising edge. The strobe is now one NOR of
   clk_div_b, a stage ahead of clk_div, and the held load (6-fin stacked pmos). The register bit is one clocked
   inverter into its storage node, and the enable latch one clocked inverter opened by the phase itself, so the new
   enable is three stages after clk_div_b instead of eight. Preset and clear act on the keepers, off the selection
   path. The timing at the six points is in the table below.

Register timing at the handoff
   The mux bench prints, for the +3 jump from phase 0 to phase 17 at 5.0 GHz, the time from the old phase's rising
   edge to the new slice's register output (sel_b) and to its enable (en), both at VDD / 2, and the slack from the
   enable to the new phase's next rising edge. The CI chain's pointer arrives 1.0 ns after fb rises.

   =====  ====  ===========  =========  ==========  ==============================
   point  wire  register ps  enable ps  slack ps    run
   =====  ====  ===========  =========  ==========  ==============================
   tt     1     52.8         76.4       93.7        mux bench, commit 9a2d8d7
   tt     2     66.0         82.3       87.8        mux bench, commit 9a2d8d7
   ss     1     69.0         84.8       85.2        mux bench, commit 4413bc0
   ss     2     86.3         109.3      60.8        mux bench, commit 9a2d8d7
   ff     1     41.6         74.7       95.4        mux bench, commit 9a2d8d7
   ff     2     51.6         75.8       94.2        mux bench, commit 4413bc0
   =====  ====  ===========  =========  ==========  ==============================

   At ff the register changes before the new phase falls, so the enable passes as the latch opens, 70 ps after the
   old phase rises. At 2.5 GHz the enable waits for the new phase's low time in the same way, 145 to 151 ps after
   the old phase rises (mux bench, six points).

Mux bench in CI
   CI runs each jump size once in one chain from the reset phase (0 to 17, 18, 18, 17, 15) at 5.0 and 2.5 GHz with
   N = 10, and the decoder case (0 to 8, then 8 to 7 and 7 to 8) at N = 12, each move 1.0 ns after fb. The decoder
   case runs at 5.0 GHz, where that arrival leaves the least time before the strobe. A netlist check shows that
   renaming phase j as j + 1 maps the mux onto itself, so these jumps stand for every phase. The bench places the
   pointer on fb edges predicted from a short probe and fails when a move lands more than 25 ps from its plan. The
   load strobe rises 120 to 165 ps after the pointer at 5.0 GHz, least at ss wire 2 (mux bench, six points). The bench took 545 to 698 CPU
   seconds a point (six points, commits 9a2d8d7 and 4413bc0) with steps of at most 2 ps, and its present steps and CPU
   time are under Mux bench CPU time. The full chain (``make mux-full``) splits every jump from every phase,
   with the arrival swept from 0.05 to 1.0 ns, into 21 decks that run four at a time. Each deck starts from reset and
   reaches its first phase through moves that are not counted; targets 10 to 16 take two, because a single move of
   +4 to +10 puts the new phase's rising edge before the enable can pass. At tt wire 1 it gave 0 bad jumps of 203 in
   9,326 CPU seconds and 40 minutes (mux_full, tt wire 1, commit 7a4f363), and at ss wire 2 0 bad of 203 in
   7,461 CPU seconds and 32 minutes (mux_full, ss wire 2, commit 2c2ccde).

Mux bench operating point at ff
   The operating point of the kit inverters that drove the twenty phases did not converge at ff. The bench now ramps
   the supply up under reset and starts with ``uic``, as the divider bench does. With ``uic`` a kit inverter's
   parasitic network collapsed the time step in the ramp, so every bench source drives through an inverter of plain
   devices.

Time step collapse on p0
   With the supply ramp the time step collapsed on p0, the phase selected through reset, at tt, ss and ff: at its
   first edge with steps of up to 10 ps, and at fb's rising edges with steps of 2 ps. Pulse sources also put a
   breakpoint every 10 ps at 5.0 GHz. Two causes were found by hand on the ff probe deck. The first edge needs steps
   of at most 2 ps, and the bare output of fb's load inverter collapsed the step at fb edges, which a 1 fF load on it
   fixed (the same deck without that inverter ran through too). The phases are now smooth square waves with 10 ps
   edges and no breakpoints, steps were held to 2 ps, and a run whose step collapses is run once more with gear
   integration.

Mux bench CPU time
   In the sign-off run of commit e6e475b the mux bench took 9.4 to 12.4 CPU minutes a point against its budget of 6.
   Its probe and three cases held 45 ns of simulated time, 99 % of the steps sat at the 2 ps limit, and the load of
   the decks' 1,235 transistors took 91 % of a run at four Newton iterations a step (the first 3.3 ns of the 5.0 GHz
   case, tt wire 1, by hand). A longer limit saves less than its ratio, because the iterations follow the edges more
   than the steps: on that piece limits of 3.33 and 5 ps cut the steps 1.6 and 2.3 times and the iterations by 20 and
   22 %. At 2.5 GHz, where the phase edges are half as dense, a 5 ps limit halved the case's CPU time.

   A longer step also moves every edge by a delay error that depends on where the edge falls between time points.
   With the pointer and reset as PWL sources, whose corners are breakpoints that restart the step, the fb periods
   came out up to 0.47 ps from (N - y/20) T with a 4 ps limit at 5.0 GHz and 0.59 ps with 5 ps at 2.5 GHz, against
   0.02 ps at 2 ps (tt wire 1, by hand). The pointer and reset are now smooth tanh steps like the phases, so a run has
   no breakpoint after the supply ramp, and each limit divides the phase spacing T/20: 3.33 ps at 5.0 GHz and 5 ps
   at 2.5 GHz. Every phase edge then meets the time grid at the same point and the step's error cancels in each
   period, to 0.001 ps with 5 ps at 2.5 GHz. A smooth run with 4 ps at 5.0 GHz, which does not divide 10 ps, put
   periods 0.76 ps off. At ff wire 1 the first falling edge of p0 at 2.5 GHz, under reset, collapsed the step at 4
   and 5 ps (with gear too at 5 ps) and ran through at 3.33 ps (by hand), so a case whose trap and gear runs both
   collapse runs once more at 3.33 ps. Each case prints its step limit (step_ps_5g0 and so on) and whether gear ran it.

   Reset now falls half a period after phase 0's first rising edge instead of one and a half, and each run ends half
   a period after its last counted fb edge instead of two periods, which takes 2.2 ns off the four runs. The probe
   deck is kept, because reading the first fb edge from the first case's own run would need the run to stop, place
   the pointer and resume. The decks hold only the mux, the divider and the inverters that drive their inputs and
   load fb, so no device was taken out.

   The figures before the change are from the mux bench at commit e6e475b and those after from commit e03fc51, both
   by hand on the same machine, two runs at a time beside other work. Every delay agreed within 0.74 ps, the largest
   being register_ps_2g5 at tt wire 1, whose 2.5 GHz case now runs at 5 ps, and the arrivals within 1.2 ps, because
   that case's fb edges come about 1.2 ps later than the 3.33 ps probe predicts. The period error stayed within
   0.01 ps.

   ========================  ====================  ====================  ====================
   figure                    tt wire 1             ss wire 2             ff wire 1
   ========================  ====================  ====================  ====================
   bad_jumps                 0, 0                  0, 0                  0, 0
   register_ps               52.76, 52.98          86.30, 86.50          41.63, 41.87
   enable_ps                 76.36, 76.54          109.25, 109.50        74.65, 74.91
   enable_slack_ps           93.66, 93.48          60.77, 60.53          95.36, 95.09
   register_ps_2g5           52.93, 53.67          89.65, 90.02          41.66, 41.90
   enable_ps_2g5             146.28, 146.67        150.58, 150.80        144.65, 144.91
   enable_slack_ps_2g5       193.74, 193.35        189.45, 189.23        195.36, 195.10
   period_err_ps             0.017, 0.001          0.015, 0.009          0.001, 0.001
   arrival_ps_min            1007.13, 1005.93      1003.67, 1003.39      1006.92, 1006.48
   arrival_ps_max            1008.11, 1008.10      1008.58, 1008.77      1007.73, 1007.58
   load_margin_ps            156.42, 156.44        120.35, 120.14        165.09, 164.93
   cpu_s                     907, 622              884, 562              978, 761
   ========================  ====================  ====================  ====================

   Each cell gives the figure before and after. At ff wire 1 the 2.5 GHz case's trap and gear runs collapsed at 5 ps
   and it ran at 3.33 ps, so that point gained least. After the change the other three points took 682 s (tt wire
   2), 517 s (ss wire 1) and 644 s (ff wire 2). The three points run before the change took 884 to 978 s here
   against 564 to 744 s a point in the sign-off run of commit e6e475b, so whether the bench now meets its 6 CPU
   minutes at every point is shown only by the next sign-off run.

Rotation check too slow
   The netlist check compares the flattened mux (about 1,390 devices and capacitors as 6,580 nodes of device,
   terminal and net) with its copy with phase j renamed j + 1. networkx's VF2++ took 25 s on it. Colour refinement
   of both graphs side by side leaves every node a colour of its own, so the one map it allows is checked edge by
   edge, in under 2 s. Where refinement leaves a tie the general search still runs.

Mux input load in the ring decks
   A select slice's phase input drives 4 nmos and 5 pmos fins: its inverter (1 and 1), the enable latch's pmos clock
   (2) and keeper clock (1 nmos) and the gate on the phase (2 and 2), one pmos fin more than the first cut's slice.
   The one-inverter stand-in of the ring and steps benches was changed to match. Those benches were not run again
   with it.

Unreset slice powers up selected
   With slice 0's preset tied to vss (the start-up fault), its register bit powered up selected in the start-up bench
   at tt wire 1, so reset cleared the other nineteen and the loop started on phase 0 as designed: fb_ok was 1 and the
   fault was not caught (start-up bench on a patched copy of commit 4413bc0). In the mux alone, ramped up with every
   phase held low, the bit stored the selection with the pointer at 5, where slice 0 is not decoded, and with the
   keeper's pmos stack at 2, 3 or 4 fins or its gate's pull-down at 1 to 3 fins with the pointer at 0 (by hand). The
   keeper's cross-coupled pair settles that way as the supply ramps, whatever the decode. No change of the design was
   made for the fault. The start-up fault is now slices 1 to 19 written with slice 0's ties, rst on their
   preset pins and vss on their clear pins, so that reset selects every phase: the start-up bench on a patched copy
   gave fb_ok 0 at tt wire 1 and 2 (by hand, after the merge of the leaf-cell mux).

Start-up time step at vctrl
   A few hundred ps after the supply ramp the step collapsed at vctrl with a 10 ps step limit. A 2 ps limit, the
   filter's shunt capacitor on vctrl and a 200 Ohm force resistor fixed it.

Logic in ngspice
----------------

Reset held from time zero made no edge
   d_cosim sets every input to 0 before any process waits, so a reset held from the start left the flops unknown. The
   cosimulation wrapper holds the core's reset for the first picosecond.

Kit buffers behind the bridges stalled the transient
   With the bridges driving the buffers' gates directly the step collapsed at the first pointer edges. A 4 kOhm and
   1 fF network in front of each buffer, and a load on every output, fixed it at tt. At ss the step still collapses with
   20 ps steps, and 5 ps steps collapse at tt, so the logic's own check runs at tt only.

Segment buffers stalled the controller check
   With fifteen segment lines in place of four band lines, the controller check's step collapsed at 0.15 ns in the
   buffer of the segment that rises with the second preset (Sparse solver), and with KLU at 40 ns, where a clk_fb rise
   fell on a clk_ref fall. The check now runs with KLU and clk_fb's edges 1 ns off clk_ref's (tt wire 1, by hand). The
   margin is small: with a 10 ps step limit the check collapses at 0.15 ns before the change (band0's buffer) and at
   105 ns after it (a pointer buffer).

Unknown vectors in an automatic task
   Icarus 13's ``$isunknown`` reported known vectors as unknown inside an automatic task. The benches reduce the vector
   with XOR and compare against x.

Pump, detector and filter
-------------------------

The pump's schematic (``xschem/cp.sch``) is drawn by function: reference and enable, six bit columns, replica and
error amplifier, dummy buffer and force stage. Each bit column is the unit leg (source, up and dummy switches, down
and dummy switches, sink) with 2^k units' fins in each device, not 2^k repeated instances, so the netlist keeps one
device a bit and function as the earlier generated drawing had, and the steps bench's mismatch, drawn once an
instance, sees the same devices. The redrawn netlist is the same text as before, and the pump check and spur bench
gave the same figures at tt 25 C wire 1.

First force buffer too slow and offset
   Single-stage five-transistor amplifiers at l = 20 nm settled in over 150 ns and stayed 9 mV off at vref_lo and
   vref_hi (pump check, ss 125 C), from the offset of their current mirrors. Two-stage amplifiers with every device at
   l = 40 nm and 160-fin outputs bring the offset to 1.1 to 1.5 mV.

Floating force input
   The force amplifiers' input had no DC path while idle, so the operating point failed. It is pulled down when idle.

No operating point for the force amplifiers at -40 C
   The forced-settling deck finds no operating point at tt and ff at -40 C with either solver, nor from a supply ramp
   (pump check and model bench). The model bench then runs no cold start at that point and says so.

Pump start-up at the window's bottom
   Held at 0.18 V from power-up the pump's up side gave 0.04 uA against 23 uA down at tt, and after a 190 mV step the up
   side took over 10 ns to recover, because the dummy buffer slews at about 8 mV/ns. The model bench's pump figures
   start at mid-window, as the controller forces it, and hold each level 30 ns.

Dummy pulled off vctrl by the parked force outputs
   With 4 uA tails the dummy buffer sat 10 to 14 mV from vctrl, and the settling run locked 10.4 ps early at ss with
   the calibrated code, over its 10 ps limit. The buffer's tails went to 16 uA, and the same run then ended 9.2 ps
   early (model bench, ss wire 1).

Detector reset path
   One inverter after the NOR gave 102 to 110 ps at ss and 125 C, and a NAND of the Q outputs 99 to 102 ps. A NAND of
   both QN outputs onto the flops' set inputs gave 66 to 73 ps at ss and 125 C and 35 to 39 ps at ff and -40 C (pump
   check), below the plan's 60 ps floor there. In the whole transistor loop at ff and -40 C that loop of flop, set
   input and NAND collapsed the time step 100 ps after the first reference edge at the loop bench's 3 ps step (loop
   bench, ff wire 1, in a sign-off run), and a 2 ps step would cost the loop bench about half as much CPU again. The
   detector went back to its reset through three inverters after the NOR, so its pulse is again 87 to 92 ps at tt and
   above 100 ps at ss.

Reference spur from the switching charge, not the static offset
   By hand the reference spur was put at about -85 dBc from a 4 to 8 ps static offset and about -133 dBc from the
   pump's leakage. The spur bench finds the offset at which the pump's net charge over a cycle is zero, leakage
   included, on two held cycles, and reads vctrl's 250 MHz component on the free filter there. The offset is -0.99 ps
   at tt 25 C wire 1, -1.49 ps at ss 125 C wire 2, +1.62 ps at ff -40 C wire 1 and -0.65 ps at ff 125 C wire 1 (fb
   behind ref), and the spur is -90.4, -88.4, -92.4 and -89.4 dBc (ripple 3.9, 5.8, 3.7 and 5.0 uV, spur bench by
   hand). The ripple does not come from the offset's charge. Around each reference edge the filter takes 0.38 fC in
   and gives 0.39 fC back about 80 ps later at tt, and 0.34 to 0.47 fC each way at ss and ff. That charge moves while
   the switches turn on and through the reset pulse, where up and down do not switch together, so the detector's reset
   and the switches' edges set the spur. Leakage outside the pulses is 0.05 to 0.23 nA, about -120 dBc by itself.
   With a 5 ps maximum step the ripple read 21 % low against a 1 ps step. A 2 ps step forced from 20 ps before each
   edge to 320 ps after it, and 100 ps elsewhere, reads within 0.2 % of it (tt wire 1). ref and fb drive the detector
   through plain-device inverters with no source resistor, because a 1 kOhm resistor into the inverter's gate
   collapsed the time step at tt.

Spur bench's lock check at ff and 125 C
   The spur bench checks that the free filter takes under 0.1 ps of pump current a cycle at the offset that it reads
   the ripple at. In the sign-off run of commit 5e225b9 the check stopped the run at ff 125 C wire 2: the offset
   refined on the two held cycles, -0.77 ps, left -0.0042 fC a cycle on the free filter, 0.115 ps at the held runs'
   gain. The held runs hold vctrl and the zero node at the lock point, while on the free filter vctrl swings by 0.27
   mV through each cycle there, and the balance moved by about the check's width (the cause within the pump was not
   looked into). Where the check fails, the bench now takes one more step of the offset on the free run's own
   residual and reads the ripple again. At ff 125 C wire 2 that gives -0.655 ps, a residual of 0.005 ps and -90.0
   dBc, at about 60 CPU seconds more. The other eleven points need only the first free run, and their figures are
   unchanged (spur bench by hand at all twelve points, and the sign-off run of 736e200).

Small spur at ss and -40 C
   At ss -40 C the spur reads -109.5 and -114.9 dBc, against -88.4 to -92.6 dBc at the other points. vctrl's last
   free cycle shows why. The ripple is one excursion of vctrl through the reset pulse, which the pump's up and down
   currents make while they are not equal, and the filter is back on its ramp about 100 ps later. The excursion is
   -160 uV at tt -40 C wire 1 and +190 uV at ff 125 C wire 2, so the up/down imbalance through the pulse changes
   sign between the corners. At ss -40 C wire 1 it lies near that crossing, and the excursion is only about 20 uV each
   way (spur bench by hand, free run's last cycle). The low figure is therefore a cancellation that the other corners
   do not share, and the spur row rests on the other points.

Detector of plain devices
   The shorter kit-flop reset (a NAND of both QN outputs onto the set inputs) collapsed the whole loop at ff and
   -40 C because the flops' internal stack nodes sat 0.19 to 0.32 V below ground until the reset ended with both
   clocks high, and then moved back at once (a 9.6 ns piece of the loop deck, ff wire 1, by hand). A detector of plain
   devices was tried in its place: each flop arms a node while its clock is low, its state node falls at the edge that
   finds it armed, and the reset (a NOR and two inverters at l = 40 nm) clears the arms. A clock-gated keeper on the
   cleared arm left a floating stack node that collapsed the loop's speed probe at an fb edge (ff -40 C wire 1,
   1.58 ns), and without it the loop collapsed at an fb falling edge 18.29 ns into its main run. With one small
   holding device on each node that could float (the cleared arm, the arming stack's middle node, the edge stack's
   foot and the NOR's pmos stack node), the pulse was 40 to 43 ps at ff -40 C and 72 to 77 ps at ss 125 C against a
   switch turn-on of 38 and 53 ps, with skews within 1 ps (pump check, wire 1), and the loop bench ran through at
   ff wire 1 and 2 and tt wire 1 with count_err 0 and sign_ok 1. Its model_err_pct read 24.1, 16.7 and 23.3 % and its
   model_gain_err_pct 31.1, 25.3 and 104.5 %, so row model_agreement, met with the kit flops, would be lost. The
   delay of the gates scales by 1.81 from ff to ss while the switch turn-on scales by 1.46, so ff sets the shortest
   pulse. The detector keeps its kit flops and three-inverter reset.

Settling run's time step at tt wire 2 with the five-fold bias
   With the larger bias cell the settling run's time step collapsed 0.15 ns into the run under KLU at tt wire 2
   ("cause unrecorded"), while the same deck with ngspice's default solver ran through (model bench by hand). The
   settling run now starts with KLU and falls back to the default solver, and locked at tt wire 2 (worst error 7.0
   ps).

Settling run too short for the calibrated loop
   From 100 ps behind lock the calibrated loop overshot to -11 ps and was still recovering when the 250 ns run ended, so
   the last 25 cycles read 10.1 to 11.2 ps early at ff and the run counted as unlocked. Started 40 ps behind lock it
   settles within 35 ns. With the detector's three-inverter reset it ends 4.5, 8.5 and 5.1 ps early at tt, ss and ff
   (model bench by hand, wire 1).

Jumps in the whole transistor loop
   With the fixed modulator input at 62/32 the loop bench at tt wire 1 kept its count and sign, but at ff and -40 C the
   time step collapsed at a reference edge 36 ns into the run, at the reference driver's input, next to pointer edges
   that the co-simulation's bridges drive. The loop bench runs without the jumps until the pointer's edges are kept
   away from the reference edges.
   A second try moved the co-simulation's outputs to 500 ps after their inputs, so that the pointer's edges come
   half a nanosecond after fb's: with the modulator on, the long probe at ff wire 1 then saw only one fb edge in the
   6 ns after the divider's reset (at 3.47 ns), against two early edges and a whole period before, so the bench
   stopped before its main run (by hand). The presets also arrive 500 ps later then, and the divider's first period
   after reset depends on them. The jumps stay off.
   A third try, by hand on a copy (not in the committed bench), kept the 100 ps delay and gave the reference driver a
   source with the PWL's 20 ps edges but no breakpoints, as the settling run now has (a sum of tanh steps). With the
   jumps on, the PWL source collapsed the time step again at ff wire 1 (40.0 ns, "trouble with node ref_gate"); the
   smooth source ran through at ff wire 1 and tt wire 1 with count_err 0, sign_ok 1 and seven jumps of up to +3 from
   the third cycle on. The fb phase then moves about 110 ps over the ten cycles, and the model, given the same jumps,
   follows it to within 4 to 6 ps, but that is 21.4 % and 33.5 % of the 20 ps start (model_err_pct at tt and ff wire
   1) and model_gain_err_pct 20.4 % and 20.0 %, over the 20 % rows. So the jumps stay off in the committed bench until
   the model's agreement with them is mended.

Probes read a ring still settling
   With the stages' local supplies decoupled, the loop bench released at 1 ns read its probes while the ring was still
   settling, and at ss the divider's first whole period ended 137 ps before the probes' prediction with and without
   the modulator's jumps (loop bench, ss wire 1, by hand), so the bench stopped. The probes now read the ring from
   2 ns after release, when it runs within 0.1 % of its later speed (loop bench probes, tt wire 2 and ss wire 1).

Probe window shorter than the divider's early edges
   Released at 3 ns, the loop bench at ss wire 1 in the sign-off run failed with the first whole period 3,201 ps (16
   clocks) after the prediction. The 1.5 ns probe had ended before the divider's second early fb edge, so the
   prediction started the whole period at the first one. The second probe now runs until the first whole period has
   ended (6 ns after release) and the prediction is that period's end, scaled to 5.0 GHz. Scaled from the probe's
   first clock after release, it missed by 7.9 ps at ff, where the last step sped the ring up by 0.7 %. The ring runs
   from time zero, so the prediction is scaled from there, and it then missed by 0.43 ps or less at tt wire 1 and 2,
   ss wire 1 and ff wire 1 (loop bench by hand).

Reference driver's delay assumed
   The start assumed 4 ps from the reference source to ref at the detector. The delay is 15 ps at ss (loop bench, ss
   wire 1, by hand), so the runs at tt, ss and ff started 9 ps from lock instead of 20 ps. The speed probe now carries
   one reference edge and the start uses the delay that it measures.

Pump enabled just before the measured cycles
   The pump was enabled 0.3 ns after the first reference edge, 3.7 ns before the first measured pair. Its source
   gates then took about 8 ns to settle onto vbp, so the first two corrections carried -2.7 and -0.6 fC against about
   +0.2 fC from the pump's current over the error, and row lock_sign failed (loop bench, tt wire 2, by hand and in
   the sign-off run). A power-up kick of +0.5 mV on vctrl
   also relaxed into the zero node over R1 C2 during the cycles, which the model did not see. vctrl is now held at the
   lock voltage by a switch from power-up, the pump runs from the start, and one reference edge after the divider's
   early fb edges clears the detector before vctrl is let go.

Pump dummy still slewing at the first correction
   With vctrl held, the first correction still carried -0.45 fC at tt wire 1 and -1.1 to -1.8 fC at ss and ff against
   about +0.45 fC from the pump's current over a 20 ps error, while the later ones followed the error (loop bench by
   hand). From 0 V at time zero the dummy buffer took over 6 ns to bring the dummy near vctrl (0.31 V against 0.359 V
   at 6 ns, tt wire 1), so the first switching shared the parked legs' charge with vctrl. The loop bench starts the
   dummy and the legs' switch nodes at the lock voltage, as after any earlier cycle, and the first correction then
   moved vctrl up (tt wire 1, first 6.6 ns by hand). Over the six points the first correction then had the right sign
   except at ss wire 1 and ff wire 1 (-0.11 and -1.12 fC, loop bench by hand), so vctrl is now held through the first
   whole period's pair, whose switching goes into the hold, and the measured cycles start one period later.

Model's ring off the transistors' at the lock voltage
   The model's ring was the line through the loop bench's two probes, which put 5.0 GHz at vlock. Under the hold in
   the loop run itself the transistors' ring read 117 ppm fast at ss wire 1 and 165 ppm fast at tt wire 2 (loop bench
   by hand), 0.5 to 0.7 ps a reference cycle, which the model added up as drift over the ten cycles. The model's ring
   is now a line of the probes' slope through the speed that the loop run reads from clk_div under the hold, from 3 ns
   to the end of the first whole fb period. In the sign-off run model_err_pct went from 44 to 47 % to 22.1 to 30.6 %
   at ss and tt wire 2, and stayed 1.8 to 7.7 % at ff and tt wire 1 (row limit 20 %). That reading is still off:
   clk_div's periods alternate by about 0.6 ps, the ring at ss is still settling in the first whole period (that
   period read 27 ppm fast, the next one 344 ppm fast at the same vctrl, ss wire 1), and windows of 20 clk_div periods
   from different starts differ by up to 55 ppm. The sign-off run's waves analysed again with the whole fb period
   before the first measured pair as the anchor (after the hold, with vctrl within 6 uV of vlock on average) give
   model_err_pct 2.4 to 9.7 % at all six points and model_gain_err_pct 1.2 to 19.5 % except 29.0 % at ss wire 1, where
   the start is 358 ppm off 5.0 GHz, the model's open loop drifts 13 ps and only 6 ps of correction is left to
   compare. The anchor is now that whole period, from the fb rise that ends the divider's first whole period to the
   first measured fb rise, at the mean vctrl over it; the loop bench by hand at ff (band 4, see the next note) gave
   model_err_pct 5.0 and 2.2 % and model_gain_err_pct 3.4 and 1.7 % at wire 1 and 2. Probe windows of whole fb
   periods, which would bring the start closer to 5.0 GHz at ss, are not built.

Band predicted on a straight period line
   The loop bench predicted its band from the end bands with the period taken as a straight line in the band code.
   The bank's periods do not step evenly: in the model bench's survey of the sign-off run of commit 050ce48 band 4,
   8 and 12 lay at 0.19 to 0.22, 0.44 to 0.47 and 0.73 to 0.76 of the way from band 0 to band 15 in period, not at
   0.27, 0.53 and 0.80. So the bench predicted band 1 at tt and needed a second probe to reach band 2, and at ff it
   took band 3, 6.5 % fast at the middle tap, where the controller's own search (the model bench's settling run) takes
   band 4. The prediction now follows a x + (1 - a) x^2 with x = b / 15 and a = 0.687 through those surveys; it gives
   band 2 at tt, 0 at ss and 4 at ff from the same runs' end bands, the bands that the controller's search takes.

Dummy buffer saturated at the lock voltage
   The dummy buffer was two five-transistor amplifiers with their outputs tied to the dummy, each able to source or
   sink only its 16 uA tail. With vctrl and the zero node held at 0.268 V, code 30 and UP held (.op of pump and bias
   at tt 25 C, by hand), the idle down legs drew 22.8 uA from the dummy, the nmos half's tail sat at 11 mV and the
   dummy fell to 0.123 V, 145 mV under vctrl. The buffer is now a two-stage amplifier. Both input pairs (32 uA tails)
   fold into the gates of a common-source output pair of 40 fins, the nmos pair onto the pmos output's gate and the
   pmos pair onto the nmos output's gate. A floating pair between the two gates, biased by diode stacks that replicate
   the output devices, holds the outputs' idle current near 20 uA (14.5 to 29 uA from ss -40 C to ff 125 C) and lets
   either output turn fully on. Miller capacitors of 0.25 pF with 3 kOhm in series go from the dummy to each gate.
   The buffer draws 58 to 87 uA in all (this and the idle current from the buffer alone on an ideal 10 uA
   reference, .op by hand at the window's bottom, middle and top). In the first .op the dummy sits 1.2 mV under vctrl, and with UP alone or DN
   alone held at codes 14 and 56 and vctrl at 0.18 V or VDD - 0.19 V it stays within 2.2 mV at tt 25 C, 1.7 mV at
   tt -40 C, 3.6 mV at tt 125 C, 3.9 mV at ss 125 C, 1.5 mV at ss -40 C, 1.8 mV at ff -40 C and 3.6 mV at ff 125 C
   (.op of pump and bias by hand, worst case code 56 with UP held each time).
   The loop's phase margin, from an .ac run of the committed pump and bias with the loop broken at the buffer's
   feedback gates, is 75.3 degrees at worst (ss -40 C, code 56, DN held, vctrl at VDD - 0.19 V, crossover 79 MHz)
   and 78.9 to 130 degrees at the other window ends, codes, sides and corner ends. With 1 pF of compensation the
   margin was 84 degrees or more but a 50 mV control step took up to 38 ns to come within 2 mV. With 0.25 pF the
   same steps at code 56 (up from 0.18 V and down from VDD - 0.19 V, UP or DN held, tt 25 C, ss and ff at both
   temperature ends, by hand) settle within 2 mV of their final value in 2.3 to 7.1 ns and never go past it. After
   the change the spur bench at tt 25 C wire 1 gave -90.39 dBc against -90.38 dBc before, with the static offset
   moving from -0.99 to -0.42 ps, and the block fits' pump measurement (``characterise.pump``, by hand at tt 25 C)
   gave a unit of 0.7704 uA at codes 14, 32 and 56 before and after, with a mismatch of +0.69 to +0.74 % before and
   +0.69 % after (both by hand on commit ff6dfb1's pump against the buffer before it).

Pump bench's held run
   The pump bench holds UP alone and then DN alone with single edges into the detector while a bench source steps
   vctrl. A first cut stepped the code between 14 and 56 while a side was held. That step collapsed the time step in
   the detector's flops, as an unpaced clock edge does (pump bench, tt wire 1, by hand), until it was paced the same
   way. Walked in three levels, the dummy
   still read 9.7 mV off vctrl in an 8 ns level at the window's bottom with DN held at code 56 (pump bench, tt wire
   1), because it settles from a step of half the window there. The levels at the window's ends are now held 16 ns
   and the middle level 6 ns. With each code walked down to the bottom, the up current at code 56 read 48.0 uA
   there against 51.1 uA down at ff -40 C, a mismatch of 6.3 % at wire 1 and 9.9 % at wire 2, and with the code
   stepped from 14 to 56 at the bottom it read 40.0 uA (pump bench by hand), while the block fits' measurement,
   which holds each level 30 ns, gave 50.9 and 51.1 uA (0.62 %). The up side was still recovering from the step.
   The held run is now one run a code. UP reaches the bottom only from the operating point and then walks up, and
   DN, whose current settles within the hold, walks back down.

Pump bench's CPU time
   The bench takes 150 to 265 CPU seconds a point, against its budget of 1 minute: the two held runs, the sweep (about
   65 s at 2 ps steps around each edge) and the three forced levels (40 to 100 s, force_hi at tt with its
   supply-ramp start), pump bench by hand. The earlier check's sign on the filter (two 16 ns runs, 60 s) is now
   read from the sweep's charges at 20 ps late and early. Further cuts (fewer forced levels, a coarser sweep) are
   not made.

Forced-level run collapsing after the force edge
   From an operating point the forced-level run of force_lo at ff -40 C wire 1 stopped on a collapsed time step at
   2.07 ns, 50 ps after force_lo rose, with KLU and with the default solver, as force_hi had at tt 25 C wire 1.
   ngspice named node ref (fb in earlier decks), but that name only marks where its convergence check first met a
   NaN. With ``set ngdebug`` the solution at ref was NaN, ref is the first node of the deck that no source holds, and
   with the detector replaced by sources the same collapse named iref instead.

   The accepted time points up to 2.0696 ns were the same with step limits of 40, 50 and 100 ps. A 40 ps step from
   there converged, while after a failed 50 ps step every shorter step down to about 1e-22 s failed. ngspice starts
   the retry of a rejected step from the failed step's last Newton iterate, and the BSIM-CMG devices, loaded through
   OSDI, take their bias from that iterate, so once an iterate is NaN no retry recovers. A Verilog-A probe on every
   node that prints its voltage at each evaluation showed the failed step. force_any went to 1.15 V on the first
   iterate and fbias_en to -1.1, -3.4 and -7.6 V on the next three, which pulled iref to -1.6 V, and from iref the
   pump's replica amplifier and unit mirrors ran off to 3e18 V by the tenth iterate and to NaN on the next. Every
   retry, at 6.25 ps and shorter, was NaN from its first evaluation. The force bias (force_idle, force_any, fbias_p,
   fbias_en and low_bias_p) settles within 5 mV about 0.55 ns after the edge at ff -40 C wire 1 (2 ps steps, by
   hand).

   Shunts (rshunt) of 1e12 to 1e7 Ohm and gmin from 1e-12 to 1e-8 left the collapse at 2.07 ns, and one device held
   at terminal voltages of up to 1 kV gave finite currents, so neither a node without a DC path nor a model overflow
   at the terminals shows. With the unit cells, the replica amplifier or the detector taken out the run still collapsed
   at 2.07 ns. Without the dummy buffer or its park switch it went through, but the step control then chose 41 ps
   instead of 50 ps at 2.07 ns, so this points at neither. A 20 ps step limit over the whole run went through at ff
   and tt wire 1 and moved the collapse to force_mid at 2.06 ns at ff wire 2, with fbias_p, fbias_en and iref leading
   again.

   The forced-level run now holds the step to 2 ps from 20 ps before the force edge to 1 ns after it, through a
   pacing source, and steps freely up to its 100 ps output step after that. The supply-ramp start is no longer used,
   so a forced-level run that collapses fails the bench. Its collapse at 0.55 ns at ff -40 C wire 1 was not probed.
   All three levels then ran from the operating point at all six points (pump_force by hand), with force_settle_ns of
   14.59 ns at ff wire 1 and 2, 20.89 and 20.99 ns at tt wire 1 and 2 and 38.39 ns at ss wire 1 and 2, in 40 to 72
   CPU seconds a point. At tt the operating point of force_mid and force_hi fails with KLU, whatever the step, and
   the default solver runs them, as it does for other pump decks.

Controller
----------

Band output showed a stale band for one cycle
   When band search handed over to calibration, the band output took gain_cal's band from before its start (8 after
   reset) for one reference cycle, so the ring jumped from band 1 to 8 and back. gain_cal loads its start band on the
   clock that sees cal_start, so the sequencer now drives the start band itself in that cycle. The logic bench saw it in
   every case that calibrates.

No relock after ten lost fb edges
   With two bad 64-cycle windows needed for a loss, ten fb edges removed at ss and N = 20 gave one bad window, the loop
   model recovered within the next, and lost_lock was never set (logic bench, relock case). A window more than 4
   counts off now drops lock at once, since only lost or extra edges make it, while a count 2 to 4 off still needs two
   windows.

Calibration window narrower than a band step
   gain_cal first required the target an eighth of the count difference inside both tap counts. At the fast end a
   bank step of up to 1/1.3 of the window's span is wider than the span between the taps, so a target could fall
   outside the central three quarters of both neighbouring bands and fail every attempt. The target may now lie up to
   an eighth of the difference beyond either tap, which still keeps the lock point 14 mV inside the pump's window.

Calibration divide in one cycle
   A 16-by-12-bit divide in one 4 ns cycle made a long carry chain. icp_calc divides one bit a cycle, and its fail
   flag is formed from the quotient, because a flag registered a cycle later was read as a pass.

Gray decode loop in Icarus
   Icarus could not elaborate the Gray-to-binary decode written as a loop over a variable. It is a generate loop.

Loop model and logic bench
--------------------------

EMI figure depended on the record length
   A Hann taper weighted parts of the modulation period unequally, so the peak reduction read 9.4, 12.3 and 13.6 dB for
   records of one, two and three periods. The spectrum is taken over whole periods without a taper.

First fb edge early in the time-domain model
   The up current speeds the ring before the first fb edge, which the first partial period did not integrate, so that
   edge came 0.5 fs early. The first partial period is integrated under the pump's current.

Depth code rounded to even
   Python's round gave D = 46 at N = 15 where the controller's table holds 47. The bench rounds half up.

A pointer jump released a forced level
   A control call that gave only a jump also released the forced tap in the model. A control left out of a call now
   keeps its state.

Settling run
------------

Reserved word as a parameter name
   ``edge`` is a Verilog-A keyword, so OpenVAF refused the oscillator. The parameter is named ``rise``.

Kit flip-flops and long steps
   The PFD's kit flops give "Timestep too small" when a step longer than 5 to 10 ps crosses an edge or the PFD reset,
   and 5 ps still failed at ff. The behavioural oscillator bounds the step to 2.5 ps only around fb and ref edges.

Floating bank nodes
   A ring stage whose bank switches are off leaves the bank nodes floating, so the operating point of the starve-gate
   load went NaN. The load holds every bank switch on, since its gate load does not depend on the band.

Band predicted from the end bands
   Predicting the band from bands 0 and 15 missed by a few codes. The bench steps the band while 5.0 GHz lies outside
   the span from vref_lo to vref_hi.

Divider folded into the oscillator
   The settling run's Verilog-A oscillator gave fb itself, divided by 20 inside, and the pump's code was tied to the
   rails, so neither an XSPICE divider nor the controller took part. The oscillator now gives the ring (ratio 1), an
   XSPICE divider (d_fdiv, 20) gives fb through a bridge, and the controller runs through d_cosim in its closed-loop
   test mode from preset codes, its pump code driving the pump's bits. The oscillator steps to each of its own edges
   and ends the step 0.5 ps after it, so that the bridge reads the edge to within 0.5 ps without fine steps around
   every ring edge; fine steps stay around fb and ref edges. A deck with a fixed control voltage gives fb every 20
   ring periods from the first ring edge to within 0.5 ps (test of the model bench's settling run).

Detector left half-way at the operating point
   With the controller's buffers in the deck the operating point needed source stepping, and with the detector's
   outputs forced by ``.ic`` it ended with the flops half-way: up rose from 0.26 V to 0.45 V in the first 15 ps and
   the time step collapsed (tt wire 1, by hand). The outputs are now only guided by ``.nodeset``, and dynamic gmin
   stepping converges to the reset state.

Time step collapsed at fb's falling edge
   fb fell 2 ns after each rise, just past the 60 ps of fine steps after each falling ref edge, and the time step
   collapsed there at 15.07 ns (tt wire 1, by hand). The oscillator, told the divider's ratio, now also keeps fine
   steps around each fb edge.

Time step collapsed at reference edges
   With fb's bridge driving the detector through 500 ohm and no rounding, the time step collapsed at the reference
   edge at 125 ns, where fb and ref rise within 2 ps of each other (tt wire 1, by hand). With fb's bridge driving 4 kOhm
   into 1 fF, as the controller's outputs do, tt ran through but ff wire 1 collapsed at the falling reference edge at
   7.02 ns ("trouble with node ref"), and ending the oscillator's steps 1.3 ps after its edges instead of 0.5 ps moved
   the collapse to 63 ns. Falling fb edges a quarter period after the rise, away from the reference's, left them
   without fine steps and collapsed at 2.06 ns. A sine reference ran through but ended 11.3 ps late, unlocked: its slow
   edge at the driver's input changes the detector's timing. What ran through at tt and ff wire 1 is a reference
   source with the PULSE's 20 ps edge and mid-rail crossings but no breakpoints, tanh(k sin(2 pi f t)), so the PULSE's
   corners no longer fall among the bridge's events (by hand, both locked, 6.0 and 6.6 ps worst error).

Controller's buffers in the settling run
   With the controller's outputs through its twenty kit buffers the settling run took 359 CPU seconds against 243 s
   without the controller (tt wire 1, by hand). The pump's code holds still once the presets are in, so the settling
   run takes the controller without its buffers (ctrl_logic) and rounds the pump bits with 4 kOhm into 1 fF.

First model fault stopped the settling run
   The first circuit fault for the model bench wrote the loop filter's R1 as 5 ohm for 5 kohm. With C2 that left a
   7.5 ps time constant on vctrl, and at tt wire 2 the settling run stopped at 20 ps with "Timestep too small" (the
   sign-off run's faults of commit 050ce48), which signoff counts as no catch; at tt wire 1 it ran and missed lock.
   The fault is now the two capacitor values swapped, which runs at tt wire 1 and 2 and misses lock at both (model
   bench by hand on a patched copy: worst phase error 10.9 and 11.0 ps against 10 ps, peaking 62 dB).

Loop bench
----------

Kit inverter as the reference driver
   The transistor loop's step collapsed at the first reference edge with a kit INVx2 as the driver, and the settling
   run's operating point failed at ff and -40 C with one. Both benches drive ref through a 1 kOhm source resistance
   and an inverter of plain devices.

Divider's first edges after reset
   After its reset is released the divider gives two fb edges 0.8 ns apart before its first whole period. Seen by
   the detector with no reference edge, they left dn on and pulled vctrl down 40 mV before the first reference
   edge. The loop bench held the pump off until a reference edge 20 ps ahead of the first whole period's fb edge
   had cleared the detector, and measured the ten cycles after it. It now holds vctrl instead (see the notes on the
   pump's enable and its dummy above).

Sign-off past CI's two hours
   The whole sign-off did not finish within CI's 7,200 s: the loop bench took 4,490 to 4,762 CPU seconds a point at tt,
   and its points at ss and ff start only after the block and settling benches. Its maximum step of 2 ps was the step
   almost everywhere: a 3 ns piece of the probe deck at tt (by hand) took 1,532 time points, 4.2 Newton iterations
   each, and 168 CPU seconds, of which device evaluation was 127 and the Sparse 1.3 solver 34. ngspice's ``trtol`` of
   1 for decks with XSPICE devices was not the cause: ``set xtrtol=7`` on the 7.9 ns probe took 490 s against 476 s.
   Longer steps abort: 5 ps ran that 3 ns piece in 120 s but gave "Timestep too small" in the 2.5 ns probe at tt
   (0.92 ns) and at ff and -40 C (0.44 ns); 4 ps aborted at ff; 7, 10 and 20 ps and ``method=gear`` aborted in the
   first nanosecond or at the reset's release; ``reltol`` of 2e-3 or 5e-3 saved under 5 %. 3 ps ran both probes that
   had aborted. The KLU solver gave the same edges to 0.1 ps and 20 to 25 % less CPU on them. The loop bench now runs
   at 3 ps with KLU, every bench uses KLU, the settling run stops at 250 ns (in the sign-off run it settled within
   65 ns and held lock over its last 25 cycles at all six points), and the loop's two probes are 2.5 ns each in place
   of 7.9 ns. The start-up bench aborted at 5 ps ("Timestep too small" at vctrl, 2.77 ns, tt) and keeps 2 ps.

Sign-off past CI's two hours again
   The next sign-off run's rows took 6,377 s and the run was stopped at 7,200 s before its faults. Summed over the
   points, the ring bench (12 points, 17 to 27 CPU minutes each), the loop bench (about 50 a point, of which 9 to 11
   for its own fit of the ring) and the model bench (14 to 18) made most of it. The ring bench's segments now wait
   0.3 ns after a switch of bank bit 0 or 1 instead of 0.6 ns: at tt wire 1 (by hand) every frequency moved by 0.29 %
   or less and the bench took 22 % less CPU. Its segments are sized by a low guess of each corner's speed instead of
   the slow corner's. The loop bench takes its band from the ring's end bands and a probe of the whole loop in place
   of the ring fit, its probes are 4.5 and 7 ns, and its measured cycles start one cycle earlier. The start-up bench
   checks two fb periods instead of three.

Interpolator fingers simulated one by one
   Each interpolator drew its four input fingers a side and its three output fingers as separate devices, so 440 of
   the ring deck's 719 devices were interpolator fingers, each evaluated at every Newton iteration. The fingers that
   share all four nodes are now one device each with m = 4 or m = 3: the same fingers and the same circuit, and the
   ring bench's 5.5 ns band-ends deck at tt (by hand) gave the same waveforms to 0.2 uV in 44 s against 78 s. The whole
   transistor loop, where the mux's 940 devices dominate, gained 7 % (a 2 ns piece of the probe deck at tt, 74 s
   against 79 s). A mismatch run must give such a device a quarter of one finger's threshold variance, as its four
   fingers draw their offsets apart. The same deck took 20 s and 44 s at two times of one session on this machine, so
   CPU times from different runs differ by up to a factor of two.

Start 80 ps from lock instead of 20 ps
   The loop bench's probe ran the ring at the fit's lock voltage, 4.2 % fast at tt and ss, and the start was
   predicted by scaling its divider edges to 5.0 GHz along the fit's slope. In the sign-off run of that version (tt
   and ss, wire 1) the loop then ran 0.3 to 0.5 % slow and its first measured cycle began 81 to 84 ps from lock. Now
   a short probe reads the ring at the fit's voltage, a second one at the corrected voltage gives the fb edge that
   starts the divider's first whole period, and the last correction uses the slope between the two probes. The
   loop run fails if that period ends more than 100 ps from the prediction.

Agreement taken on two runs from one saved state
   With the modulator's jumps on, fb moves about 110 ps over the ten cycles, and 1e-4 of the ring's speed is 4 ps of
   drift over them, about the loop's answer to a 20 ps start, so the model's anchored ring made most of the agreement
   figures: drawing the ring's devices as fingers moved its speed by 0.01 % and model_gain_err_pct from 32.3 to
   94.9 %. The loop bench now runs the ten cycles twice from one state and takes the agreement on half the difference
   of the two runs, in which the speed and the anchor's error cancel. After the two probes a lock run from power-up
   holds vctrl at the lock voltage, lets a reference edge meet the divider's first fb edges, and writes its state
   (wrnodev) at seven moments 0.1 ns apart around 0.85 ns before the end of the divider's first whole period. The two
   runs start from the moment nearest that lead, with the reference 20 ps before and 20 ps after that edge. ngspice
   can restore neither a run nor the co-simulated controller, so the controller comes up again in each run through its
   own reset and preset burst. fb's first edges then pass its reset synchroniser and the settings' two-sample
   crossing, so the pointer moves from the sixth cycle on, the same in both runs (+1, +3, +2 and +2 at tt, ss and ff).
   The model runs the same two starts with the same jumps, its ring anchored on the whole divider period that holds
   the saved moment.
   The first cuts met four faults. With the lock run at the probe's voltage and vctrl moved to the lock voltage in the
   saved state, the ring kept the probe's speed (0.6 % slow at tt wire 1) for the whole run, because its speed follows
   its decoupled rails and the bias as well as vctrl, so the lock run is made at the lock voltage. The controller's
   bridges read 0 for the first 100 ps of a run and then the register block's reset values (band 8) until the
   presets are out at about 175 ps. Its outputs now reach their buffers through switches that a run from a saved
   state closes at 0.2 ns, and each buffer's 1 fF input holds the saved level until then. From uic the devices'
   internal nodes, which the saved state does not hold, started at 0 V: vctrl rose 8 mV in the first 0.5 ns and the
   ring ran 1 % slow in the first nanosecond (ss wire 1), and on the leaf-cell mux at tt wire 1 both runs drifted 77
   ps late over the ten cycles with model_gain_err_pct at 82.8 %. The runs now start from an operating point with every
   saved node held. A 4 ps maximum step collapsed at ff wire 1 from the saved state (1.12 ns in, and 61 ps in without
   uic), so the runs keep the 3 ps of the decks from power-up.
   In the lock run the pump's dummy falls away from vctrl between pulses at tt: with vctrl held at 0.268 V (band 2,
   wire 1) it was at 0.182 V 4.8 ns in and at 0.168 V 8.5 ns in, also with the pump started at its operating point,
   where the dummy sits 1.5 mV from vctrl. The first pulse of each run then gave -2.69 and -3.09 fC (the +20 and -20 ps
   runs) against the 0.4 fC that a 20 ps error asks for, while at ss wire 2 (vctrl 0.379 V) and ff wire 1 (0.442 V)
   the first pulses had the start's sign (by hand, leaf-cell mux). The cause is not found. The bench takes the first
   correction's sign from the two runs' difference, in which that charge cancels (+0.20 fC at tt wire 1), and prints
   each run's charge. Saving the state a whole period later did not help: the dummy was lower still.
   Each run is 37 ns of the whole transistor loop at 3 ps steps, about 12 CPU minutes. The probes and the lock run
   add about 6 minutes, so the bench takes about 30 CPU minutes a point against the 22 of its budget: the old run's
   settling prefix was 6 of its 50 ns, so paying it once saves little, and the second run's ten cycles are the cost.

Model agreement with the ring drawn as fingers
   With the ring stage's devices of 30 fins and more drawn as fingers (nfin 4 or 3 with m, by hand on a copy at tt
   wire 1, leaf-cell mux of commit 52e375d), the two-run figures read 6.23 % and 5.96 % against 5.79 % and 8.93 % with
   the committed devices: model_err_pct moved 0.44 points and model_gain_err_pct 2.97, against 62.6 points for the
   gain figure with one run. The transistors' half difference ended 9.96 against 10.23 ps while the model's moved
   0.004 ps, so about 0.3 ps of the transistors' correction, 3 % of it, is what the figure can resolve at tt. The
   review's mark was 2 points.

Ring frequency against the time step
   With a 2 ps maximum step the loop's probe read the ring 4.2 % faster than the fit from the ring bench (3 ps) at the
   same control voltage (sign-off run, loop, tt and ss, wire 1). ``make ring-convergence`` runs the ring bench's own
   deck at band 0 and 15 at the window's ends with 0.5, 1, 2 and 3 ps steps at tt and ff -40 C, wire 1. On the first
   cut's ring 3 ps read within 0.40 % of 0.5 ps everywhere (worst band 0 at the window's top at ff, 7.965 against
   7.997 GHz), and 2 and 3 ps differed by about 0.19 %, not 4.2 %, so the loop's probe and not the ring bench carried
   that error. On the five-fold ring 3 ps reads band 0 at the top 0.38 % low at tt and 0.66 % low at ff (9.515 against
   9.578 GHz), band 15 within 0.41 %, and 2 ps stays within 0.23 % for 1.1 to 1.4 times the CPU of these decks. The
   ring bench keeps 3 ps because it is already over its CPU budget, so its figures at band 0's top carry up to 0.7 %:
   range_high's worst point (6.10 GHz at ss 125 C wire 2) has 22 % to spare and the divider's margin 26 %.

Sign-off still over 80 minutes
   The sign-off run of commit 050ce48 took 90 minutes: 4,416 s of rows and 960 s of faults, which signoff runs after
   the rows, the three at once with two runs each. Three cuts with the same figures: the pump check's transient, whose levels are held
   for 30 ns each, ran at a 20 ps step and now runs at 100 ps (unit current within 3e-5, the same mismatch and taps at
   tt, ss and ff wire 1, by hand, for a quarter of the CPU); the ring decks' stand-in for the mux inputs drew an
   inverter, a latch clock and a gating stage as six devices a phase, a third of the ring deck's devices, and is now
   one inverter of their summed fins and wire load (ring bench at tt -40 C wire 1 by hand: every frequency, gain and
   overlap within 1e-5 of the sign-off run's, 370 CPU seconds against 480); and the settling run stops at 160 ns
   instead of 250 ns (the sign-off run's settling runs cut at 150 ns still held lock at all six points, with a worst
   error of 8.3 ps and a drift of 0.54 mV, and the filter fault's runs still missed it). The start-up bench at a 3 ps
   step aborted at ff with "Timestep too small" at 6.62 ns (ff -40 C wire 1, by hand), so it keeps 2 ps.
   With these cuts and the new settling run, the sign-off run of commit c5cbc33 took 4,010 s of rows and 899 s of
   faults, 4,916 s in all (82 minutes), still over the aim. Its tail: the stretch rows' three model points start last
   (56 minutes in) and the one at ff takes 10.4 minutes, 2.1 of them in the forced-settling deck, which converges at
   ff only from its fourth start; and the start-up fault's six points run two at a time, three rounds of about 4.5
   minutes. With the stretch rows at the model bench's own six points and the start-up
   fault aimed at row startup_tt (two points), the sign-off run of commit c94d4b3 took 3,526 s of rows and 398 s of
   faults, 3,931 s in all (66 minutes) with the noise bench added. The project's CI run of commit 6eef2f1 took 4,885 s
   (rows 4,305 s) with its loop at tt wire 2 stopping early, and the sign-off run of commit 477a67e on a clean clone
   2,348 s with the same benches run in full (rows 2,069 s, faults 277 s, 266 CPU minutes of rows, the loop bench 20.4
   to 25.5 a point), so CPU times from different runs compare only roughly.


Lock state held by the bench
   The lock run held vctrl at the predicted lock voltage through a switch whose gate stayed high until the state was
   saved, so the saved dummy, zero node and phase were the bench's and not the loop's, and the agreement's model took
   its tuning from the transistor deck's own probes. The lock run now opens the hold 1 ns after the reference edge
   that meets the end of the divider's first whole period, and the loop runs on its own for eleven divider periods
   (ten reference edges) before the state is saved. The band and pump code come from the controller's search and
   calibration on the model bench's block fits (pump, detector reset, the ring survey and the filter, run again in
   this bench), the probe runs at that model's own lock voltage, and one step along the fitted slope gives the lock
   voltage. At tt wire 1 on the pump of commit e6e475b the survey put 5.0 GHz at 0.2889 V, the whole loop ran 1.60 %
   fast there, and the corrected hold at 0.2674 V ran 517 ppm slow. Once free, the loop's error went from 6.6 to
   23.6 ps over the ten free cycles, a static offset of 22.9 ps (mean of the last five) with fb late. Each run then
   starts 20 ps before or after the fb edge that ends the saved period (18.7 and -21.2 ps at that point), each
   corrects its own error (+0.48 and -0.50 fC), and sign_ok is judged on each run alone.

   With the class-AB dummy buffer the same point gave 6.0 to 20.4 ps over the free cycles and a static offset of
   18.95 ps (loop bench by hand on commit 99b3475), so the dummy was not the cause. The error follows the hold's
   frequency error. The corrected hold ran 452 ppm slow, which moves fb 1.8 ps later each reference cycle, and the
   error's rise slowed from 3.7 to 0.8 ps a cycle as the loop pulled vctrl up by 0.5 mV. At ss, 139 and 217 ppm
   fast, the error fell about 0.8 ps a cycle throughout. Ten cycles are about one time constant of a 3 to 4 MHz
   loop, so the printed figure is the state after ten free cycles. The pump's own static offset comes from the spur
   bench on the settled filter. A second probe at the corrected voltage (about 3 CPU minutes a point) was not
   added, because the bench is already over its budget.

Agreement blind to a 20 % gain error
   Taken on the error sequence, the agreement figures read 10.8 and 5.4 % with the model's oscillator gain scaled by
   0.8 on the transistor runs of tt wire 1, inside the 20 % rows (Design review findings, G1): in ten cycles the loop removes about half of the step, so the last cycle's
   correction grows slower than the gain, and the sequence's figure divides by the 20 ps start. model_gain_err_pct now
   compares the per-cycle loop gain, minus the least-squares slope of ln(e_k / e_0) over the ten cycles of the two
   runs' half difference, which moves at least one for one with Icp Kvco. On the time-domain model with the jumps of
   the N = 20 peak (``test_agreement_resolves_a_gain_or_resistor_error``), models with 0.75 and 1.3 times the pump
   current read 27.7 and 36.8 %, with 0.75 and 1.3 times R1 23.4 and 27.6 %, and the unperturbed model against
   itself started 3 ps off lock with a shared drift and 0.05 ps of noise 0.04 %. model_err_pct keeps its definition
   and moves 9.0 to 11.5 % for the same four. The earlier correction figure is still printed as
   model_correction_err_pct. At tt wire 1 on the pump of commit e6e475b the loop bench read a loop gain of 0.0970 a
   cycle against the model's 0.0877, so model_gain_err_pct 9.59 % and model_err_pct 3.89 %.

Model's loop gain under the transistors'
   The model's per-cycle loop gain reads 8 to 17 % under the transistors' at the six points (loop bench by hand on
   commit 99b3475). At tt, ss and ff wire 1 the half difference of the two runs' first charges over the step gives the
   pump's current in the loop as 24.61, 24.61 and 29.22 uA, against 23.11, 21.66 and 28.06 uA for the code times the
   block fit's unit current (+6.5, +13.6 and +4.1 %). The whole loop's slope between the probe's and the hold's
   voltages is 3.83, 3.24 and 3.66 GHz/V against the survey's 3.70, 3.33 and 3.68 GHz/V on the same points (+3.5,
   -2.6 and -0.5 %). The products, 1.103, 1.106 and 1.036, account for the loop gain ratios of 1.106, 1.200 and 1.114
   at tt and for about half of them at ss and ff (block fits run again by hand at those points). The fit takes the
   unit current from UP and DN held 30 ns each at the window's middle, while the loop's pulses last 90 to 150 ps at
   the lock voltage. The rest of the gap is not isolated. A pump fit from the charge per picosecond of phase error
   would move the model bench's bandwidth and peaking rows as well, so it was not made here.

Loop bench CPU with the free cycles
   The free cycles make the lock run 49 ns of the whole loop, against 7 ns before, and the block fits add the ring
   survey (about 3 minutes with the pump and the detector). At tt wire 1 by hand, beside six other runs, the bench
   took 63.9 CPU minutes: fits 3.3, probe 3.0, lock run 20.6, each run from the saved state 18.5. The runs took 12
   minutes each in the sign-off run of commit e6e475b, so on that run's scale the bench is about 42 minutes a point,
   twice its budget of 20. The decks are already at the longest step that runs through at ff (3 ps, earlier notes),
   the mux holds 932 of the deck's 1,950 transistors, and device evaluation is 86 % of the CPU (a 4.5 ns piece of the
   probe deck at tt: 1,534 time points, 4.1 Newton iterations each, 102 of 119 s in the device load). A 6 ps step
   took 30 % fewer iterations there, but 4 ps already collapsed at ff, so no cut was made.

   The time points are set by the step limit (2,206 for the 6.5 ns probe at tt wire 1, 2.95 ps on average), and
   each takes 4.4 Newton iterations. On a 3 ns piece of that probe (1,041 time points, by hand) reltol = 2e-3,
   abstol = 1e-10 and vntol = 1e-5 each left 4,470 to 4,542 iterations against 4,542 with the defaults, and 52 to
   60 CPU s against 58 s, so looser tolerances were not kept. By hand on commit 99b3475, six points at once beside
   two other runs on eight cores, the bench took 2,416 to 2,983 CPU s a point (40 to 50 minutes). The lock run's
   ten free cycles and the two runs of ten cycles are the least that the bench's figures allow, so the budget of
   20 minutes needs a deck with fewer transistors a nanosecond or a longer step that runs through at ff. The
   forced-level deck's collapse came from one failed long step whose NaN iterate no retry recovered (Forced-level
   run collapsing after the force edge). Whether the whole loop's collapse at 4 ps has the same cause was not
   checked.

Layout flow
-----------

The controller, spreadclock_ctrl, goes through the stock OpenROAD flow on the asap7 platform with the design files in
``flow/``: ``config.mk``, the SDC ``constraint.sdc``, ``post_cts.tcl`` and ``timing.tcl``. ``bench/flow.py`` (``make
flow``) runs the flow in ``build/flow`` or in signoff's run folder, then times the final routed database with its
extracted SPEF in one openroad session a corner, with only that corner's Liberty loaded and the committed SDC read
with the tree built and clocks propagated. With several corners in one session the latency of a clock mixes them.
The bench prints the router's markers (``route_violations``, the markers of the router's DRC report, which must equal
its own count) and the worst setup and hold slack over the slow and the fast corner. It fails on any flow error or an
unread report.

Synthesis maps to the low-threshold cells (asap7sc7p5t_28_L) at the slow corner. Repair runs at the slow and fast
corners (the kit's SS and FF Liberty) with 20 ps of setup and hold margin, after the tree, where ``post_cts.tcl``
reads the SDC again so that the port delays count from the tree's mean arrival. The core is at 30 % utilisation
with a placement density of 0.45.

The SDC is in ps and fF, with 5 % derates early and late on cells and nets.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - clk_ref
     - 4000 ps
     - the 250 MHz reference
   * - clk_fb
     - 1039 ps
     - the shortest divider period, below
   * - reg_we, reg_addr, reg_wdata, rst_n
     - 100 to 1200 ps after clk_ref
     - the register bus and reset come from the chip's clk_ref logic
   * - reg_rdata and the analog controls (n, band, icp, bias, pump and force enables, div_rst, lock, cal_fail)
     - 0 to 1200 ps before clk_ref
     - read by clk_ref logic or settling analog inputs
   * - ptr
     - at most 1000 ps from clk_fb (set_max_delay), output delay 0 on clk_fb
     - the mux's register loads ptr on the ring edge after the divider's load strobe, at least 1.0 ns after fb
   * - fb_count_sync first stage, from clk_fb
     - at most 1039 ps without clock latency, no hold check
     - the count crosses as a Gray code, so its bits need only arrive within one count of each other
   * - spread_sync and settings_sync first stages, from clk_ref
     - at most 1039 ps without clock latency, no hold check
     - a level and a quasi-static word taken once two samples agree
   * - fb_reset stages, from clk_ref and rst_n
     - at most 4000 ps without clock latency, no hold check
     - the release is retimed by the synchroniser's two stages and used many reference cycles later

The clk_fb period is the divider's shortest: N = 10 with a +3 jump, so 9.85 ring periods, at the ring's highest
frequency (band 0 with vctrl at its top). The div bench printed ``ring_top_ghz = 9.4795`` at ff -40 C and 9.3044 at
ff 125 C (by hand, commit 36454df), so the period is 9.85 / 9.4795 GHz = 1039.1 ps, written as 1039 ps. There is no
blanket false path between the two clocks.

In the sign-off run of commit 2d1c9dc (``signoff run`` on the flow rows alone) the bench printed no route marker, a
worst setup slack of 101.4 ps (slow corner, 540.2 ps at the fast one) and a worst hold slack of 21.6 ps (fast corner,
41.9 ps at the slow one). It took 647 CPU seconds (10.8 CPU minutes, budget 15) and 5 minutes 23 seconds with three
threads. The routed block has 3,660 cells besides fill and taps (516 flip-flops and 518 tie cells among them), 486 um2
of cell area on a die of 42.14 by 42.14 um. ``doc/plots/ctrl_layout.png`` shows its metals M2 to M7, drawn by klayout
with ``flow/plot.py`` from that run's final GDS (``make flow-plot`` runs the bench and draws it).

The flow's final report gives power at its slow and fast corners only (0.78 and 1.16 mW in that run, with the flow's
default switching activity), so the bench prints no power figure for the typical corner.

The planted fault ``ptr_bound_in_ns`` writes the ptr bound as 1.0 (ns) in the SDC, which reads it as 1 ps. Run by hand
as signoff plants it (a copy of commit 2d1c9dc with the patch, ``signoff run`` on row flow_setup alone), the row read
-229.5 ps and failed, in 5 minutes 43 seconds and 695 CPU seconds. Repair at the tree gave up on the five ptr outputs
at -246 ps without lengthening the flow.

The flow's ``make lvs`` fails as installed, so no LVS of the logic is run.

Crossing exceptions named no register
   Yosys names a single-bit register with a suffix (``spread_sync.meta$_DFF_PN0_``), so exceptions written to
   ``spread_sync.meta`` and ``fb_reset.meta`` matched nothing (STA-0349 in the tree step's log) and the reset
   synchroniser's recovery was timed against clk_fb at -1301 ps (flow by hand on the first SDC). Every exception names
   its registers with a trailing ``*``.

Reset crossing over a clk_fb period
   With the crossings bounded by a clk_fb period, rst_n's 1.2 ns input delay alone passed the bound, and the reset
   synchroniser read -396 ps at the slow corner after the tree (by hand, placement parasitics). The reset's bound is
   a reference period, since the sequencer uses the clk_fb domain many reference cycles after the release.

Abc mapped without a period
   The flow takes abc's clock period from the first ``-period`` word of the SDC, which is a Tcl variable here, so
   abc got no period. ``config.mk`` reads clk_fb's period from the SDC's ``set fb_period`` line.

Regular-threshold cells missed clk_fb
   With the kit's regular-threshold cells the path from settings_sync through the modulator's two adders and
   phase_ctl to ptr[2] missed the 1039 ps period by 173 ps at the slow corner after the tree, and repair cut it by
   only 2 ps (flow by hand). The flow maps to the low-threshold cells, as the rest of the design uses low-threshold
   devices, and setup then closed with 84 ps to spare at 40 % utilisation.

Driving cell of the other threshold
   After the move to low-threshold cells the SDC's driving cell (BUFx2_ASAP7_75t_R) was not in the loaded Liberty, and
   the flow stopped at its first read of the SDC (STA-0453); the bench exited with code 1. The driving cell is
   BUFx2_ASAP7_75t_L.

Router passes at 40 % utilisation
   At 40 % utilisation and a placement density of 0.55 the router's markers went 707, 47, 36, 1, 1 and 0 over six
   passes, 564 of the bench's 800 CPU seconds (bench by hand). At 30 % and 0.45 they went 651, 45, 15 and 0 over four
   passes, 425 of 647 CPU seconds (sign-off run of commit 2d1c9dc).
