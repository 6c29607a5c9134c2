# Hesvar

Hesvar is a 14 Gb/s NRZ receiver slice for the SerDes ports of a network-switch chip and its retimer, on the ASAP7 predictive FinFET models with low-threshold devices at 0.7 V. It takes the signal from the pads through a termination, a CTLE and a Gilbert-cell VGA with bandwidth-compensating degeneration into a half-rate two-tap DFE with StrongARM data and error slicers, and deserialises the decisions to a 32-bit word at 437.5 MHz. The circuits are hand-written SPICE subcircuits, simulated in ngspice with the kit's BSIM-CMG models.

```
 driver 800 mVppd ─ channel 35 cm (AC-coupled) ─ padp/padn
                                                   │
   rx_term ── ctle ── vga ──┬── dfe_summer (even) ── slicer data, slicer error ── ck0   ──┐
   (pad, 2x50 ohm,  (boost) │                                                           ├─ deserializer ── data[31:0], err[31:0], wclk
    40 % tap)               └── dfe_summer (odd)  ── slicer data, slicer error ── ck180 ─┘
   clock_buffer: 7 GHz ck0/ck180 from the bench        bias: 50 uA reference from the bench
   tap_dac x2 (h1, h2), ref_dac x4, vga_dac
```

## Results

Every figure below comes from the transistor schematics (no layout is drawn yet), run by `benches/lane.py` (the `lane` bench) at each corner with the codes of `benches/codes.json`, 450 UI of PRBS7 simulated and 352 bits compared after word alignment. ngspice's devices are silent in transient, so these runs show no error rate, only that 352 bits were decided correctly.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 |
| bits compared | 352 | 352 | 352 | at least 254 |
| eye height at the slicer input, worse half (mV) | 177.2 | 178.4 | 86.5 | at least 40 at ss |
| eye height, even and odd halves (mV) | 177.2, 178.4 | 179.2, 178.4 | 86.5, 86.8 | |
| eye centre against the sampling instant, even and odd (ps) | 0, 0 | +1, +1 | -2, -2 | |
| energy (pJ/bit) | 0.314 | 0.267 | 0.364 | at most 0.9 at tt |
| mean pad voltage over a PRBS7 period (mV) | 2.9 | 3.2 | 2.6 | within 5 |
| ngspice time of the lane alone on the machine (CPU s) | 1415 | 1430 | 1525 | |

The same figures came out of the sign-off run in CI. With every wire load doubled (the stretch rows, same run):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bit errors | 0 | 89 | 0 | 0 (stretch) |
| eye height, worse half (mV) | 176.0 | 175.9 | 87.8 | at least 30 (stretch) |
| energy (pJ/bit) | 0.320 | 0.273 | 0.368 | at most 0.9 at tt (stretch) |

At ss with doubled wire loads the slicers decide every bit correctly, but the deserialiser's words carry errors: its shift and word registers load too close together for the slower edges. This is open and listed in `signoff/pending`.

The lane costs about 3.2 CPU seconds a bit. The eye stays open across the whole +-0.5 UI sweep around each sampling instant, so the reported eye centre is the middle of that sweep, and the plot below shows the sampling instant within a few ps of the pulse peak. The mean pad voltage of a PRBS7 period is not zero even when nothing is held on the coupling capacitors, because a period has 64 ones and 63 zeros (about 2.8 mV at these levels).

| block figure | value | run |
|---|---|---|
| VGA least -3 dB bandwidth over a gain span of at least 12 dB | 48.5 GHz at tt, 42.8 GHz at ss, 41.4 GHz at ss and 0 C | `vga_ac`, schematic, driven by the CTLE and loaded by both summers |
| return loss, 10 MHz to 7 GHz | 13.3 dB at tt, 10.7 dB at ss, 14.4 dB at ff | `return_loss`, schematic |
| least CTLE tail voltage on a long run at the ripple trough | 160 mV at tt, 192 mV at ss, 131 mV at ff | `ctle_headroom`, schematic |
| slicer clock to output at 20 mV | 22.9 ps at tt, 31.7 ps at ss | `benches/slicer_tb.sp`, schematic |
| clock buffer delay, pins to ck0 | 28.2 ps at tt, 34.8 ps at ss | `benches/clock_buffer_tb.sp`, schematic |

The eye at the slicer input at tt, sampled around each slicer's clock edge (from `make lane`):

![tt eye](doc/eye_tt.png)

The IBIS-AMI model, the logic and its flow are not built yet, so no figure here comes from a model. Every row that is still open is listed with its reason in `signoff/pending`.

## Blocks

Each leaf block is one subcircuit in `circuits/`, with the reason for each device size beside it. The levels above them (`rx_frontend`, `dfe_half`, `rx_lane`) are in the same folder and are included by the benches.

| block | function | ports |
|---|---|---|
| rx_term | 200 fF pad per side, 30 + 20 ohm per side to a common mode set by a replica of the CTLE's input device; the CTLE input is the 40 % tap | padp padn outp outn ibias vdd vss |
| ctle | pair with split tails, 700 ohm between the sources, 3-bit switched capacitor bank, 275 ohm loads | inp inn outp outn boost[2:0] ibias vdd vss |
| vga | Gilbert cell, 56 ohm RE in each quad source, 190 ohm loads | inp inn outp outn vcp vcn ibias vdd vss |
| vga_dac | 6-bit gain code to the quad's control voltages; code 0 balances the quad | gain[5:0] vcp vcn ibias vdd vss |
| dfe_summer | main pair, h1 and h2 signed tap pairs, 200 ohm loads | inp inn d1p d1n d2p d2n ih1p ih1n ih2p ih2n outp outn ibias vdd vss |
| tap_dac | sign-magnitude current DAC, 10 uA step, one set of cells for each half | code[5:0] ip_even in_even ip_odd in_odd ibias vdd vss |
| slicer | StrongARM with a threshold pair, buffered set and clear drivers with keepers | inp inn refp refn clk q qb vdd vss |
| ref_dac | 8-bit two's-complement threshold, 2 mV step at the slicer input | code[7:0] refp refn ibias vdd vss |
| clock_buffer | 100 ohm input, AC-coupled self-biased inverters, drivers for the slicers and the deserialiser | ckp ckn ck0 ck180 dck0 dck180 vdd vss |
| deserializer | shift registers and word registers, divide-by-16 ring counter; words change on the falling edge of wclk | de do ee eo ck0 ck180 rstn data[31:0] err[31:0] wclk vdd vss |
| bias | the 50 uA reference mirrored into 20 uA for each block | iref ibias_* vdd vss |

The lane's codes are not trained yet. They were chosen from pulse responses of the front end through the reference channel at tt and are kept in `benches/codes.json`:

| code | value | effect |
|---|---|---|
| boost | 5 | CTLE peak about 7 dB over its DC gain |
| gain | 48 | VGA about +3 dB |
| h1 | 12 | 24 mV subtracted by the last decision |
| h2 | 0 | |
| data thresholds | 0 | |
| error thresholds | 40 | +80 mV, near the data-1 level |
| clock delay | 66 ps | bench clock against the driver, for sampling at the pulse peak |

## Channel

The reference channel is a scikit-rf model of 35 cm of differential board stripline, made as two uncoupled 50 ohm lines in an FR4-class dielectric (Dk 3.9, loss tangent 0.019 at 7 GHz). Conductor loss follows Rdc + Rs·√f with its internal inductance, and dielectric loss a wideband Djordjevic–Sarkar model. The differential insertion loss is 14.0 dB at 7 GHz, about 40 % from the conductor and 60 % from the dielectric, and 0.24 dB at DC, with 2.33 ns of flight time. Its 1-UI pulse response peaks at 0.420 of the pulse amplitude, with a pre-cursor of 0.040 and post-cursors of 0.185, 0.081 and 0.045. `channel/make_channel.py` writes the Touchstone file for board teams (`channel/hesvar_channel.s4p`, ports 1 inp, 2 inn, 3 outp, 4 outn, DC to 30 GHz) and the ngspice model (`channel/channel.sp`, lossless line segments with skin and dielectric lumps). The ngspice model's pulse response agrees with an FFT of Sdd21 within 0.1 % at the peak and 0.5 % of the peak over 40 UI (`tests/test_channel.py`). The channel is the project's own model, and no compliance with a standard is claimed.

![channel loss](doc/channel_loss.png)

## Building and checking

Two commands do all the set-up on a fresh machine:

| command | does |
|---|---|
| `make lane` | makes the project's Python environment and runs the whole transistor lane at tt, printing its results |
| `make check` | the unit tests, then `signoff run` on every configuration in `signoff/` |

`make check` needs `signoff`, the project's sign-off command, which is installed on every machine and which the project does not write or wrap. Only a last line of `SIGNOFF PASS` is signed off. Every row that is not met yet, and every part of the specification that is not built yet, is listed with its reason in `signoff/pending`, which CI prints whole. The lane's limits and corners are the specification's, copied unchanged into `signoff/hesvar.limits.toml`.

The tools used are ngspice 45 with the kit's OSDI BSIM-CMG models, Python 3 with scikit-rf, NumPy, SciPy, Matplotlib and pytest in a project environment (`.venv`), and GNU make.

## Benches

| bench | kind | prints |
|---|---|---|
| lane | command (`benches/lane.py`), every block | `bit_errors`, `bits_compared`, `eye_height_mv` and each half's, `eye_centre_even_ps`, `eye_centre_odd_ps`, `energy_pj_per_bit`, `pad_mean_mv` |
| vga_ac | deck, VGA driven by the CTLE and loaded by both summers, every gain code | `bw_min_ghz`, `gain_span_db` |
| return_loss | deck, front end at the pads | `rl_min_db` |
| ctle_headroom | deck, long run of ones at the ripple trough | `tail_vds_min_mv` |

The lane drives 800 mVppd into 100 ohm from 50 ohm per side with 20 ps edges and a 200 fF pad, through the channel and 100 nF coupling capacitors per side. The clocks come from 50 ohm per side at 400 mVppd open-circuit with 20 ps edges, and both the driver and the clock source start at mid swing. The supply carries 30 mVpp of ripple at 100 MHz. 450 UI of PRBS7 are simulated with a 1 ps maximum step. The deserialiser's reset is released at the channel's flight time, and whole words of `data[31:0]` are aligned with the bits sent and compared. Eye height is the least data-1 sample less the greatest data-0 sample at the slicer input at each slicer's clock edge, in the worse half, and energy is the mean current from the supply and the reference over the compared bits, times the supply, over 14 Gb/s.

ngspice finds no operating point for the whole lane: the AC-coupled clock buffer holds every slicer and the deserialiser at mid rail, and Newton ends in NaN. The lane therefore starts from initial conditions (`uic`). The nodes behind the coupling capacitors, the termination's common mode and the clock buffer's inputs start at levels that a separate operating point of those blocks gives at the same corner, and every other node settles in the 2.4 ns before the first bit arrives.

The blocks' own design benches stay in `benches/` as plain decks (`slicer_tb.sp`, `ref_dac_tb.sp`, `clock_buffer_tb.sp`, `deserializer_tb.sp`, `vga_split.sp`) and are not part of sign-off.

## Documents

`doc/design_review.rst` keeps the findings of the plan's review with their fixes and coverage, and `doc/failures.rst` the design failures met on the way.

CI runs `.ci/run`, which installs the packages it uses, calls `make check` and prints `signoff/pending` whole. A whole CI run on 8 cores took 37 minutes (2,230 s), against an aim of 30. Most of it is the six lane runs (three corners, with and without doubled wire loads), which run side by side at about 2,100 CPU seconds each.
