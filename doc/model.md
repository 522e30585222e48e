# Lane model

The model is the Python package model/ (numpy and scipy only). It takes one corner's block measurements as a BlockFit and derives from them the pulse response of channel and CTLE, the eyes that are compared with the transistor lane, the voltage and timing budgets, and a bang-bang loop model of the lane that the controller runs around in the cocotb bench. Every figure in this note comes from the model, on fits measured from schematic block runs (see Results).

## Pulse response and eyes

The fit holds the differential CTLE output s(t) for the transmitter stepping at t0 from a long run of zeros to a long run of ones, at 400 ps UI. With v0 the level before the step, v1 the last sample and x the time after the step, we use

    p(x) = (s(x) - s(x - UI)) / 2
    v(t) = v_mid + sum over n of (b_n - 1/2) 2 p(t - t_n),    v_mid = (v0 + v1) / 2

where t_n is the start of bit n. Outside the bits sent the line sits at v_mid, as the bench line idles at common mode. The step is resampled on a 0.5 ps grid and counts as settled once it stays within 1e-4 of its swing, which bounds the memory of every sum.

PulseResponse.waveform() synthesises the CTLE output for the bits that the lane sent, on any time grid, so the lane bench can take the model's eye with benches.measure.eye_height exactly as it takes the transistor eye (bit n sampled at t0 + (n + latency) UI + phase, best of 40 phases, latency 0 to 11 UI). The agreement figure is

    eye_error_pct = |model - transistor| / transistor * 100

The cursors h_k(x) = p(x + k UI) are taken at a sampling instant x after the step. The worst-case eye by peak distortion is 2 (h_0 - sum over k != 0 of |h_k|), the best over 40 phases across the UI around the pulse peak. It is reported apart as the model's margin and never compared with the lane, because one PRBS7 period realises only part of a long tail. pattern_eye() gives the eye of a repeating pattern from the same cursors.

## Budgets

The voltage budget takes an eye and the offset sigmas measured by the CTLE mismatch runs and the sampler bench:

    left to resolve = eye / 2 - sqrt((3 sigma_ctle)^2 + (3 sigma_sampler)^2)

The timing budget takes the eye width at the CTLE output, the span of sampling instants around the best one where the inner eye stays open, against the 200 ps needed. It also subtracts the allowances of the plan (phase spacing 10 ps either way, aperture 30 ps) and the model's own limit cycle.

## Ring

The ring frequency is fitted in DAC units u = 768 + 16 coarse + fine. A stage delay of t0 + k / I gives

    f = u / (a + b u)

with a and b from a least-squares fit of 1 / f against 1 / u over the measured points. The measured frequency is then interpolated (PCHIP) against the fitted frequency rather than against u, so the curve passes through every point and stays monotonic between them. Beyond the outer points the fit is scaled to the nearest point. The fine LSB is the local slope, f(u + 1/2) - f(u - 1/2). A fit whose points do not rise with the code, or whose law has its pole inside the code range, is refused.

## Detector and pump

The UP/DN pulse width against the edge sampler's input v is fitted through the detector deck's widths at 20 mV and full swing (v_full = 0.2 V):

    w(v) = w_full - tau ln(v_full / |v|),    tau = (w_full - w_20) / ln(v_full / 0.02)

It is clipped to zero below the dead band v_full exp(-w_full / tau), and to w_full above full swing because the pulse ends when the data clock falls. A vote moves the clock by w(v) times the pump fraction (pump_up_frac or pump_dn_frac, the fractional frequency change with one pump unit held on), an advance for UP. The fractions are signed as measured, so a pump wired backwards reaches the loop model instead of being refused. We take v as the sampler's overdrive, its input plus its own offset.

## Loop model

Link.word() runs the lane for two ring cycles, one sampler clock at a time. The ten phases are spaced evenly at a tenth of the ring period for the codes applied at that word edge. Data sampler i fires on phase 2i and edge sampler i on phase 2i + 1, and each decides 1 when its input plus its offset is positive.

- Slice i votes once D_i, E_i and D_i+1 are known (slice 4 waits for data 0 of the next cycle). There is no vote when D_i = D_i+1 or when the pulse width is zero. The slice votes UP when E_i = D_i+1 (the clock lags) and DN when E_i = D_i.
- A vote acts as a step of the clock phase detector_delay_s after its edge clock, so it moves every later sampler clock. The pump acts only while cp_en is high, and votes are counted either way.
- A code change acts from the word edge at which the controller drives it. Where the fit holds code_step_s, the clock also steps by the measured size of that kind of change, forward when the DAC current rises and, for a recentring with no net change, in the direction of the coarse step.
- The word returned is the one the retimer delivers at the next clk_word edge. The word loaded after ph0 of ring cycle m holds cycle m - 3 in bits 0 to 4 and m - 2 in bits 5 to 9, with bit 0 first in time and edge[k] between data[k] and data[k + 1]. period_s is the time to that edge, two ring periods plus any steps.

The line voltage is the superposition above with the transmitter's own edge times, so jitter and frequency offset shift each transition. A word's twenty sampler voltages are taken in one call at the times expected before the word's own votes and then corrected by the slope, because a vote moves the later samples by a few ps only. A word takes 0.11 to 0.19 ms in CPython on this machine, depending on its load, so 10,000 words take one to two seconds.

The model knows which bit each data sample hit. A sample at time t hits received bit n when t lies between the crossings t_n + t_x and t_n+1 + t_x, where t_x is the step response's mid-swing delay and t_n the transmitter's edge without random jitter. The phase error is t less the middle of that bit. A slip is counted whenever consecutive data samples do not hit consecutive bits. Bit errors are counted against the bits sent for PRBS7 and explicit patterns, never for the training pattern or an idle line.

| Transmitter argument | Meaning |
|---|---|
| pattern | "training" (five ones, five zeros), "prbs7" (x^7 + x^6 + 1, seed 0x7F, as the lane stimulus), "idle", or an explicit bit list, which repeats |
| ppm | bit rate against 2.5 Gb/s, positive for a fast transmitter |
| sj_uipp, sj_hz | sinusoidal jitter on every edge, peak to peak in UI |
| phase_ui | delay of the bit clock in UI |
| random_jitter_s, seed | Gaussian jitter of every edge (rms), seeded |

An idle transmitter holds the line at v_mid, which is 0 V for a symmetric front end, so each sampler decides on its own offset and the word repeats every ring cycle. The first transmitter has run since long before time zero. A transmitter set between words continues the old bit clock from its next bit boundary, delayed by its own phase_ui, so the phase is kept when only the pattern changes.

| Link attribute | Meaning |
|---|---|
| time_s | time of the next clk_word edge |
| slips, bit_errors, bits_checked | counts since the start or since reset_counts() |
| phase_error_s | of the last data sample, nan on an idle line |
| up_votes, dn_votes | pump pulses (Word.up and Word.dn per word) |

Link(fit, transmitter, seed, sampler_noise_v) adds seeded Gaussian noise to every sampler decision when sampler_noise_v is set. It is zero unless a caller asks for it.

## Fit file

A BlockFit is a JSON object in SI units. A missing required field, an unknown field or a garbled value is refused with FitError.

| Field | Content |
|---|---|
| corner, source | names, source says which runs made the fit |
| ring_points | [[coarse, fine, hz], ...] of the loaded ring, at least two codes, rising |
| pump_up_frac, pump_dn_frac | fractional frequency change with one pump unit held on |
| pulse_width_s | {"0.02": w_20, "0.2": w_full}, amplitudes in volts as keys, two or more |
| detector_delay_s | edge clock to UP/DN at 20 mV |
| step_response | {"dt_s", "t0_s", "volts"}, the step must rise |
| code_step_s | optional, a number or {"worst", "fine", "recentre", "segment"} with worst required, or null when not measured |
| sampler_offsets_v | optional, ten offsets (data 0 to 4, edge 0 to 4), zero when absent |

A "segment" change is a recentring across a thermometer segment of the coarse DAC (coarse // 16 changes), and a kind that is not given takes the worst step.

## Loop figures

model/figures.py computes the loop figures at the code nearest 500 MHz.

- Phase step per vote at 20 mV, the smaller of UP and DN, as in the plan.
- Hold range, the largest frequency offset at which the proportional path alone, at fixed codes on PRBS7, gives no slip over 1000 words after 250 words of settling. It is found by bisection in 8 steps between 0 and 2 %, either way.
- Pull-in bits, the bits until the phase error first comes within 0.1 UI of where it settles, worst of 8 starts spread over one UI with no frequency offset.
- Limit cycle, the peak-to-peak phase error of the data samples over 1000 words after 250 words, with no frequency offset.
- Integral gain per cycle, the fine step's phase drift over an 8 ns controller cycle, divided by the votes per fine step (8 in FINE, 16 in LOCKED) times the phase step per vote. It must stay below 2 sin(pi / (2 (2D + 1))), which is 0.347 for the controller's stated vote-to-DAC delay of at most 32 ns (D = 4 cycles).

## Jitter tolerance

model/jitter.py finds the largest sinusoidal jitter at 1 MHz, with the transmitter 300 ppm fast, that runs with no bit error over 10,000 PRBS7 bits (four jitter periods) after 100 words of lock. The amplitude doubles from 0.1 UIpp until a run fails and is then bisected to 0.02 UIpp, up to 8 UIpp. The search assumes that errors only grow with the amplitude. The caller runs the loop, with the controller in cocotb for the stretch row. A plain Python stand-in of the integral path exists only in the unit tests.

We assume the following noise and jitter, and the result is an estimate on these assumptions only:
- 2 ps rms of seeded random jitter on every transmitter edge,
- no sampler noise, because ngspice's devices are silent in transient and no bench gives a figure for it,
- the sampler offsets of the fit, and no supply or reference noise.

## Results

Model figures of the measured fits tests/cases/fit_tt.json, fit_ss.json and fit_ff.json, from `python3 -m model tests/cases/fit_CORNER.json --ctle-sigma-mv 2.52 --sampler-sigma-mv 5.70`. `make fits` wrote the fits from the model bench's block runs on the schematic at each corner (record doc/runs/model_fits.txt). The sigmas are the tt figures of the CTLE offset bench and the sampler bench with 30 samples each, used at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| code nearest 500 MHz (coarse, fine) | 68, 25 | 66, 36 | 59, 28 |
| fine LSB (%) | 0.040 | 0.035 | 0.047 |
| main cursor (mV) | 169 | 180 | 179 |
| first and second post-cursor (mV) | -5.1, -25.4 | -18.6, -29.4 | -34.1, -3.0 |
| PRBS7 eye (mVppd) | 242 | 236 | 242 |
| worst-case eye, peak distortion (mVppd) | 165 | 170 | 160 |
| eye width at the CTLE output (ps, needs 200) | 334 | 310 | 348 |
| left to resolve after root-sum offsets, PRBS7 / worst case (mV) | 102 / 64 | 99 / 66 | 102 / 61 |
| phase step per vote at 20 mV, UP / DN (ps) | 6.07 / 5.59 | 3.78 / 3.59 | 8.13 / 7.31 |
| phase step per vote at full swing, UP / DN (ps) | 6.86 / 6.32 | 4.85 / 4.61 | 8.73 / 7.85 |
| dead band (mV) | below 0.001 | 0.006 | below 0.001 |
| integral gain per cycle, FINE / LOCKED (limit 0.347) | 0.072 / 0.036 | 0.096 / 0.048 | 0.064 / 0.032 |
| hold range, ring fast / slow (%) | 0.79 / 0.86 | 0.56 / 0.59 | 0.98 / 1.09 |
| pull-in (bits) | 54 | 297 | 48 |
| limit cycle (ps pp, allowance 30) | 46.2 | 23.9 | 55.2 |
| timing left after the allowances (ps, needs 200) | 238 | 236 | 243 |
| SJ tolerance at 1 MHz and 300 ppm, codes held (UIpp) | 7.1 | 5.1 | at least 8 |

- The phase step per vote is inside 4 to 8 ps only at tt. At ss it is 3.6 to 3.8 ps at 20 mV and at ff up to 8.1 ps, because the detector's pulse narrows from 447 ps at ff to 289 ps at ss. The lane rests instead on the hold range, 0.56 % at ss, which takes the handed code's residual and 300 ppm with room to spare; the lane bench prints the residual as a share of that range.
- The limit cycle misses the 30 ps allowance at tt and ff (doc/notes/model-limit-cycle.md), while the eye width still leaves more than 200 ps once every allowance is taken.
- The integral gain stays far below the delayed-integrator limit at every corner.
- The SJ row holds the codes fixed, so it is the proportional path alone. The jitter_tolerance row of the model bench runs the controller around the model instead (make fits: 6, 4 and at least 8 UIpp at tt, ss and ff, with the codes 67/40, 67/19 and 59/27 that it handed on). The search stops at 8 UIpp, and a run that finds no failing amplitude prints jtol_failure_found = 0 (jtol_fixed_codes_failure_found for the codes-held search), so its figure is a floor.

## In CI

The model bench in CI fits the ring and the pump on the ring block with its phases loaded by capacitors in place of
the slices and retimer (doc/notes/model-ring-phase-load.md), and the detector on the extracted slice. In the
clean-clone CI run of commit 3d73314 it gave a phase step per vote at 20 mV of 6.12 / 5.84, 3.18 / 3.17 and 7.57 /
7.20 ps (UP / DN) at tt, ss and ff, a hold range of 0.81 / 0.86, 0.56 / 0.56 and 0.97 / 1.02 % (ring fast / slow)
and a limit cycle of 37.0, 21.2 and 45.8 ps pp. Its detector deck still clocks the slice at 50 % duty, where the
lane's phase lines are high for 55 to 59 % of the cycle (model_vote_step in signoff/pending). The tables above are
from `make fits` on an earlier bench, whose fits the logic bench still uses.

## Not run

- The code step of a running code change is not in the fits (code_step_s is null). The logic bench carries the ring_code_step row's 40 ps limit at every code change instead.
- The hold range, pull-in and limit cycle use PRBS7 only, at the code nearest 500 MHz.

## Tests

tests/test_model_fit.py, test_model_pulse.py, test_model_ring.py, test_model_link.py and test_model_figures.py hold the known-answer tests. They include a hand-computed superposition, a tailed pulse whose PRBS7 eye is 2 (h_0 - h) while its worst case is 2 (h_0 - 2h), the ring fit through its points, the pulse width and dead band, a ring at exactly 500 MHz that keeps its phase, 0.2 % held and 2 % slipping, the retimer latency, the idle words, the vote delay, the code steps and refused fits. The whole set runs in about 8 s.
