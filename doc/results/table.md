| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistor run: largest error of the divider's count over ten reference cycles | at most 0 | 0 | cycles | tt wire=1 | 0 | 0 | met on the schematic |
| transistor run: largest error of the divider's count over ten reference cycles | at most 0 | 0 | cycles | tt wire=1 | 0 | 0 | met on the schematic |
| transistor run: the pump's net charge corrects the starting phase error | at least 1 | 1 |  | tt wire=1 | 1 | 1 | met on the schematic |
| transistor run: the pump's net charge corrects the starting phase error | at least 1 | 1 |  | tt wire=1 | 1 | 1 | met on the schematic |
| largest difference of the model's phase-step response from the transistors', as a share of the step | at most 20 | 4.7303 | % | ss wire=1 | 2.9378 | 4.7303 | met on the schematic |
| difference of the model's correction by the tenth reference cycle from the transistors', as a share of the transistors' own correction | at most 20 | 13.55 | % | ss wire=1 | 6.3652 | 13.55 | met on the schematic |
| all analog blocks in lock at 5.0 GHz | at most 20 | 3.7394 | mW | tt wire=2 | 3.6704 | 3.7394 | met on the schematic |
| the router's checker on the routed logic | at most 0 | 0 | markers | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners, 5 % derate | at least 0 | 0.0836 | ns | tt | 0.0836 | 0.0836 | met |
| worst hold slack at the slow and fast corners, 5 % derate | at least 0 | 0.0208 | ns | tt | 0.0208 | 0.0208 | met |
| self-checking bench around the loop model, a case where calibration can't succeed included | at most 0 | 0 | checks | tt | 0 | 0 | met |
| outputs unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| settling run reaches and holds lock | at least 1 | 1 |  | tt wire=1 | 1 | 1 | met on the schematic |
| settling run reaches and holds lock | at least 1 | 1 |  | tt wire=1 | 1 | 1 | met on the schematic |
| least closed-loop -3 dB bandwidth over every band and N, after calibration | at least 3 | 3.2118 | MHz | ff wire=2 | 3.2118 | 3.7408 | met on the schematic |
| greatest closed-loop -3 dB bandwidth over every band and N, after calibration | at most 6 | 4.7179 | MHz | ff wire=1 | 4.5483 | 4.7179 | met on the schematic |
| greatest closed-loop peaking over every band and N, after calibration | at most 1.5 | 1.1017 | dB | ff wire=2 | 0.61414 | 1.1017 | met on the schematic |
| peak down-spread at N = 10 | at least -5000, at most -4700 | -4852.2 | ppm | ss wire=1 | -4852.2 | -4851.4 | met on the schematic |
| peak down-spread at N = 20 | at least -5000, at most -4700 | -4817.3 | ppm | ff wire=2 | -4818.7 | -4817.3 | met on the schematic |
| triangular profile frequency at N = 10 | at least 30, at most 33 | 31.502 | kHz | tt wire=1 | 31.502 | 31.502 | met on the schematic |
| triangular profile frequency at N = 20 | at least 30, at most 33 | 31.502 | kHz | tt wire=1 | 31.502 | 31.502 | met on the schematic |
| largest deviation of the output frequency, in 0.5 us windows, from the ideal triangle, N = 10 and 20 | at most 10 | 0.7325 | % of depth | ff wire=1 | 0.70743 | 0.7325 | met on the schematic |
| least distance of the locked control voltage from the ends of the pump's window, over every N, a one-count error in the band choice, and the spread's peak | at least 0 | 82.768 | mV | ss wire=1 | 82.768 | 130.02 | met on the schematic |
| cold start, band search and gain calibration included, to lock | at most 20 | 12.278 | us | tt wire=1 | 12.278 | 12.278 | met on the schematic |
| jumps of -1 to +3 phases from every phase through the multiplexer and divider, at 2.5 and 5.0 GHz: fb periods off (N - y/20) T by over 2 ps, or with a lost, extra or runt edge | at most 0 | 0 | jumps | tt wire=1 | 0 | 0 | met on the schematic |
| integrated 10 kHz to 100 MHz, spread off, 5.0 GHz; estimate from .noise and the ring's impulse sensitivity | at most 4 | 3.5881 | ps rms | ss temp=125 wire=1 | 2.4342 | 3.5881 | met on the schematic |
| largest \|step - 10 ps\| over the twenty steps at 5.0 GHz and every mismatch seed, before any trim | at most 3 | 2.2515 | ps | ff wire=1 | 1.9985 | 2.2515 | met on the schematic |
| lowest band at the bottom of the control window; 2.5 GHz less the -5000 ppm down-spread at N = 10 | at most 2.4875 | 2.2043 | GHz | ff temp=125 wire=1 | 1.1366 | 2.2043 | met on the schematic |
| highest band at the top of the control window | at least 5 | 5.5656 | GHz | ss temp=125 wire=2 | 5.5656 | 7.8496 | met on the schematic |
| least overlap of two adjacent bands, as a share of the narrower band's span | at least 0.1 | 0.60627 | of span | ss temp=125 wire=2 | 0.60627 | 0.74051 | met on the schematic |
| ring, phases, multiplexer and divider from power-up with no initial condition on any flop: fb toggles after the reset order | at least 1 | 1 |  | tt wire=1 | 1 | 1 | met on the schematic |
| ring, phases, multiplexer and divider from power-up with no initial condition on any flop: fb toggles after the reset order | at least 1 | 1 |  | tt wire=1 | 1 | 1 | met on the schematic |
| highest rate the divider counts correctly, over the ring's highest frequency (band 0, control at its top) divided by 0.85 for a +3 jump | at least 1 | 1.4226 | ratio | tt wire=1 | 1.4226 | 1.4226 | met on the schematic |
| spread off, from the control-voltage ripple at 250 MHz and the ring's measured gain, at both ends of the temperature range, where the pump's leakage differs most | at most -35 | -88.122 | dBc | ff temp=-40 wire=1 | -113.85 | -88.122 | met on the schematic |
| peak spectral reduction at 5.0 GHz in a 1 MHz resolution bandwidth | at least 12 | 13.568 | dB | tt wire=1 | 13.568 | 13.568 | met on the schematic (stretch) |
| cycle-to-cycle jitter with spread on | at most 5 | 0.021886 | ps | ff wire=2 | 0.010884 | 0.021886 | met on the schematic (stretch) |
| band 15 at vref_lo, below 2.5 GHz with calibration's margin | at most 2.475 | 2.3139 | GHz | ff temp=125 wire=1 | 1.1744 | 2.3139 | met on the schematic |
| band 0 at vref_hi, above 5.0 GHz with calibration's margin | at least 5.05 | 5.429 | GHz | ss temp=125 wire=2 | 5.429 | 7.6038 | met on the schematic |
| least calibrated pump code over every band and N | at least 14 | 24 | code | ff wire=1 | 24 | 26 | met on the schematic |
| greatest calibrated pump code over every band and N | at most 56 | 34 | code | tt wire=1 | 32 | 34 | met on the schematic |
| largest bank step over the narrower tap span (vref_lo to vref_hi) of the two bands it joins | at most 0.6 | 0.55865 | of tap span | ss temp=125 wire=2 | 0.40671 | 0.55865 | met on the schematic |
| least in-band gain over the lock window, as a share of the band's frequency per volt, every band | at least 0.55 | 0.57562 | 1/V | ff temp=125 wire=1 | 0.57562 | 0.73402 | met on the schematic |
| greatest in-band gain over the lock window, as a share of the band's frequency per volt, every band | at most 0.8 | 0.88706 | 1/V | ss temp=-40 wire=2 | 0.66417 | 0.88706 | missed on the schematic |
| least closed-loop -3 dB bandwidth over every band and N, after calibration, at both temperature ends | at least 3 | 2.9017 | MHz | tt temp=-40 wire=1 | 2.9017 | 4.2225 | missed on the schematic |
| greatest closed-loop -3 dB bandwidth over every band and N, after calibration, at both temperature ends | at most 6 | 5.0121 | MHz | ff temp=125 wire=2 | 4.5205 | 5.0121 | met on the schematic |
| greatest closed-loop peaking over every band and N, after calibration, at both temperature ends | at most 1.5 | 1.0928 | dB | ff temp=-40 wire=2 | 0.64343 | 1.0928 | met on the schematic |
| least calibrated pump code over every band and N, at both temperature ends | at least 14 | 24 | code | tt temp=-40 wire=1 | 24 | 29 | met on the schematic |
| greatest calibrated pump code over every band and N, at both temperature ends | at most 56 | 37 | code | ff temp=125 wire=1 | 32 | 37 | met on the schematic |
| worst \|dummy - vctrl\| with UP alone and DN alone held, at the window's ends, codes 14 and 56 | at most 10 | 5.3847 | mV | ss wire=1 | 2.1201 | 5.3847 | met on the schematic |
| worst up/down current mismatch over the window, codes 14 and 56 | at most 3 | 1.5082 | % | ss wire=1 | 0.61627 | 1.5082 | met on the schematic |
| shortest up or down pulse with ref and fb together | at least 60 | 65.293 | ps | ff wire=1 | 65.293 | 127.38 | met on the schematic |
| longest reset pulse with ref and fb together | at most 100 | 134.01 | ps | ss wire=2 | 68.442 | 134.01 | missed on the schematic |
| shortest reset pulse less the slower switch's turn-on | at least 0 | 23.749 | ps | ff wire=2 | 23.749 | 60.906 | met on the schematic |
| worst gap between the up and down edges of the reset pulse | at most 2 | 2.0835 | ps | ss wire=1 | 1.3195 | 2.0835 | missed on the schematic |
| worst gap between up and upb, dn and dnb edges | at most 2 | 4.0217 | ps | ss wire=2 | 1.5814 | 4.0217 | missed on the schematic |
| charge rises at every 10 ps step of fb from 20 ps early to 20 ps late | at least 1 | 1 |  | tt wire=1 | 1 | 1 | met on the schematic |
| fb late puts charge into vctrl and fb early takes it out | at least 1 | 1 |  | tt wire=1 | 1 | 1 | met on the schematic |
| slowest forced level within 2 mV on vctrl and the zero node, from the window's far end | at most 100 | 38.385 | ns | ss wire=1 | 14.585 | 38.385 | met on the schematic |
