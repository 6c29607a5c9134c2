# Hesvar

Hesvar is a 14 Gb/s NRZ receiver slice for the SerDes ports of a network-switch chip and its retimer, on the ASAP7 predictive FinFET models with low-threshold devices at 0.7 V. It takes the signal from the pads through a termination, a CTLE and a Gilbert-cell VGA into a half-rate two-tap DFE with StrongARM data and error slicers, and deserialises the decisions to a 32-bit word at 437.5 MHz. Logic on the word clock calibrates the slicers, chooses the CTLE code and adapts the VGA gain, both taps and the data levels by sign-sign LMS. A C++ IBIS-AMI model of the slice runs the same logic. The circuits are hand-written SPICE subcircuits, simulated in ngspice with the kit's BSIM-CMG models.

```
 driver 800 mVppd ─ channel 35 cm (AC-coupled) ─ padp/padn
                                                   │
   rx_term ── ctle ── vga ──┬── dfe_summer (even) ── slicer data, slicer error ── ck0   ──┐
   (pad, 2x50 ohm,  (boost) │                                                           ├─ deserializer ── data[31:0], err[31:0], wclk ── rx_logic
    40 % tap)               └── dfe_summer (odd)  ── slicer data, slicer error ── ck180 ─┘        codes ◄──────────────────────────────── rx_logic
   clock_buffer: 7 GHz ck0/ck180 from the bench        bias: 50 uA reference from the bench
   tap_dac x2 (h1, h2), ref_dac x4, vga_dac
```

The specification gives the VGA's gain-control quad bandwidth-compensating resistors in its sources. In the FinFET quad most of the gate's charging capacitance does not follow the current, so the finger plan's gate resistance leaves no mid-gain dip to compensate, and at equal gain the resistors lower the least bandwidth over the gain span (13.7 against 15.4 GHz at ss). The quad therefore carries none. The derivation and the sweep are under "VGA and its degeneration" below, and the departure stands in `signoff/pending`.

The datasheet (`doc/datasheet.rst`) is the reference for users of the slice; this file records how it is built and checked.

## Results

Every lane figure below comes from the transistor schematics, and every model figure from the C++ model on a characterisation of the same schematics at the same corner. All come from one sign-off run (`bash .ci/run` on a clean clone of commit 19d2ffa, 8 cores). At each corner the `lane` bench characterised every block, trained the logic on the model for 250,000 words from reset on the reference channel, and ran the transistor lane with the codes and clock phase that the model chose. 450 UI of PRBS7 were simulated and 352 bits compared after word alignment. ngspice's devices are silent in transient, so these runs show no error rate, only that 352 bits were decided correctly. A rate from the model is an estimate.

| figure | from | tt | ss | ff | limit |
|---|---|---|---|---|---|
| trained boost, gain, h1, h2 | model | 5, 22, 8, -1 | 3, 32, 17, 2 | 7, 34, 7, -1 | |
| trained thresholds, data even and odd, error even and odd | model | 0, 0, -41, -40 | 0, 1, -41, -40 | 0, 0, -42, -41 | |
| clock phase, bench clock edge after a driver bit (ps) | model | 63 | 122 | 65 | |
| deserialiser latency, characterised (UI, bits) | schematic | 48.66, 49 | 48.93, 49 | 48.49, 49 | |
| `lms_words` | model | 114,923 | 114,929 | 114,926 | at most 200,000 |
| gain code from the nearer end of its range | model | 22 | 31 | 29 | |
| trained data level and the path's 1 dB compression at that gain (mV) | model, schematic | 78.6, 93.6 | 79.4, 106.0 | 69.6, 88.7 | |
| noise-free eye at the trained codes (mV) | model | 147.1 | 140.3 | 128.8 | at least 40 at ss (project row) |
| statistical eye at 1e-12 with the characterised noise and 0.3 ps rms jitter, estimate (mV) | model | 121.5 | 115.0 | 107.9 | |
| noise at the summer output (mV rms) | schematic | 1.95 | 1.91 | 1.59 | |
| bit errors | schematic | 0 | 0 | 0 | 0 |
| bits compared | schematic | 352 | 352 | 352 | at least 254 |
| err bits against the error slicers' own decisions, of 352 | schematic | 0 | 0 | 0 | 0 (project row) |
| eye height at the slicer input, worse half, at each slicer's clock crossing (mV) | schematic | 131.8 | 106.1 | 115.9 | at least 40 at ss |
| the model's eye on the lane's bits, at the lane's clock crossings (mV) | model | 137.5 | 114.9 | 122.8 | |
| model error on the eye height | | 4.3 % | 8.3 % | 6.0 % | at most 20 % |
| characterised sampling instant after the slicer clock crossing, even and odd (ps) | schematic | +3.2, +3.2 | +4.8, +4.5 | +2.2, +2.2 | |
| eye height at the characterised sampling instants, worse half (mV) | schematic | 139.3 | 132.2 | 118.6 | |
| the model's eye on the lane's bits at those instants (mV), and its error | model | 145.7, 4.6 % | 138.0, 4.4 % | 128.1, 8.0 % | |
| eye centre after the slicer clock crossing, even and odd (ps) | schematic | +7.1, +7.1 | +15.7, +15.6 | +6.0, +6.1 | |
| eye centre after the characterised sampling instant, even and odd (ps) | schematic | +3.4, +3.4 | +10.3, +10.8 | +3.3, +3.4 | |
| threshold drift over the compared bits, all, following the ripple (LSB) | schematic | 0.32, 0.24 | 0.36, 0.29 | 0.38, 0.23 | at most 0.25 (project row, pending) |
| energy (pJ/bit) | schematic | 0.380 | 0.348 | 0.429 | at most 0.9 at tt |
| mean pad voltage over a PRBS7 period (mV) | schematic | 2.9 | 3.2 | 2.6 | within 5 |
| CPU seconds of the `lane` bench, characterisation and training included | | 1,299 | 1,272 | 1,373 | |
| CPU seconds of the lane's ngspice run (a bit) | | 1,082 (2.41) | 1,063 (2.36) | 1,128 (2.51) | |
| CPU seconds of the `model` bench | | 210 | 203 | 257 | |

With every wire load doubled (the stretch rows at ss from the same run, tt and ff from `make margins` on the same commit):

| figure | from | tt | ss | ff | limit |
|---|---|---|---|---|---|
| trained boost, gain, h1, h2 | model | 5, 22, 8, -1 | 3, 33, 18, 1 | 6, 36, 8, 0 | |
| deserialiser latency written (bits) | schematic | 49 | 50 | 49 | |
| bit errors in 352 bits | schematic | 0 | 0 | 0 | 0 (stretch) |
| err bits against the error slicers' decisions | schematic | 0 | 0 | 0 | |
| eye height, worse half (mV) | schematic | 129.9 | 97.5 | 113.0 | at least 30 (stretch) |
| energy (pJ/bit) | schematic | 0.393 | 0.360 | 0.442 | |
| model error on the eye height | | 4.6 % | 13.1 % | 5.7 % | |
| threshold drift (LSB) | schematic | 0.38 | 0.29 | 0.45 | |
| VGA least bandwidth (GHz) | schematic | | 14.2 | | at least 9 at ss (stretch) |
| return loss (dB) | schematic | | 10.7 | | at least 10 (stretch) |

The tables above are from the run of commit 19d2ffa, whose lane carried 450 UI and compared 352 bits. The sign-off run of commit a98355e (`bash .ci/run` on a clean clone, 8 cores) carries the lean logic (Logic, below) and a lane of 392 UI with 320 bits compared. Its training chose the same codes as before at tt and ff and new ones at ss, and its lane and model figures are these (schematic for the lane, model for the model's eye and `lms_words`):

| figure | tt | ss | ff | ss, doubled wires |
|---|---|---|---|---|
| trained boost, gain, h1, h2 | 5, 22, 8, -1 | 4, 29, 16, 0 | 7, 34, 7, -1 | 3, 33, 18, 1 |
| `lms_words` | 114,925 | 114,924 | 114,933 | 114,921 |
| noise-free eye at the trained codes, model (mV) | 147.1 | 146.2 | 128.8 | 141.8 |
| bit errors in 320 bits compared | 0 | 0 | 0 | 0 |
| err bits against the error slicers' own decisions | 0 | 0 | 0 | 0 |
| eye height at the slicer input, worse half (mV) | 131.8 | 111.2 | 115.9 | 97.5 |
| model error on the eye height | 4.6 % | 7.0 % | 6.2 % | 14.3 % |
| energy (pJ/bit) | 0.382 | 0.345 | 0.431 | 0.360 |
| threshold drift over the compared bits (LSB) | 0.34 | 0.36 | 0.33 | 0.29 |
| CPU seconds of the `lane` bench (of it ngspice) | 1,524 (1,219) | 1,435 (1,147) | 1,513 (1,178) | 1,370 (1,105) |

Every row that sign-off judges was met in that run except the threshold drift row and `slicer_offset`, both in `signoff/pending`. The threshold drift row (a project row, at most 0.25 LSB) is missed at every corner, with its attempts. The mismatch bench now runs each drawn die at its own gain code (Benches, below) and measures every seed at tt and ff (5.30 and 6.81 mV, the worst of 30), seed 3 at ff included, but at ss two seeds give no figure, so `offset_max_mv` is not printed there. The logic's flow met its three rows (Flow, below), and all four faults were caught (Faults, below).

Against the sign-off run of commit 29778dc, the VGA's tail in saturation, the bias block and the CTLE's loads moved the trained codes at every corner (tt from 4, 23, 11, 0; ss from 4, 26, 15, 0; ff from 7, 29, 7, -1). The lane's eye rose from 119.9 to 131.8 mV at tt and fell from 117.0 to 106.1 mV at ss and from 121.1 to 115.9 mV at ff, while the model's eye at ss fell from 148.4 to 140.3 mV, so the model's error at ss rose from 7.8 to 8.3 % (from 8.0 to 13.1 % with doubled wires). The energy fell from 0.393 to 0.380 pJ/bit at tt. The retiming adds 2 UI of latency, which the model still converts to one word.

The model's error on the eye is small because it carries the path's DC transfer and the tap DAC's level at every code, both measured by the characterisation. The lane's eye is read at each slicer clock's crossing of vdd/2, and again at each slicer's characterised sampling instant, which is where the model samples. That instant lies 2.2 to 4.8 ps after the crossing. The lane's half-height eye centre lies 6.0 to 15.7 ps after the crossing and 3.3 to 10.8 ps after the characterised instant. The model, scanned about its own sampling instant on held bits, puts its centre 2.8 to 10.0 ps after that instant, so once both are read at the same instant the lane's centre lies between 0.10 ps earlier and 0.78 ps later than the model's (-0.04 and -0.10 ps at tt, 0.57 and 0.78 ps at ss, 0.55 and 0.66 ps at ff, even and odd; `benches/margin_scan.py` on the sign-off run of commit 19d2ffa). The late centre is therefore the crossing's lead on the slicer's decision and the shape of the eye, which opens steeply on the early side and closes slowly on the late side, so its half-height centre lies after its highest point, where the model's phase search puts the sampling instant. The trained codes sit well inside their ranges at every corner, and the trained data level sits 1.5 dB or more inside the path's 1 dB compression.

The eye at the slicer input at tt, sampled around each slicer's clock edge, with the trained codes (from `make eye` on commit ead5827, before the latency was characterised and before the circuit repairs of commit 19d2ffa; the dashed line is the half-height centre):

![tt eye](doc/eye_tt.png)

## Margins

ASAP7's analog blocks are not drawn, so the layout's effect is bounded by doubling every wire load, the long nets included. The table gives each margin at each corner at the schematic's wire loads (1x) and with every wire load doubled (2x). The 1x columns and the lane at ss at 2x are from the sign-off run of commit 19d2ffa above, the lanes at tt and ff at 2x, the mismatch bench at 2x and every deck at 2x from `make margins` on the same commit, and the VGA's bandwidth at 1x at tt and ff from a `signoff sim` run of `vga_ac` on that commit. All figures are from the schematics.

| margin | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x | run |
|---|---|---|---|---|---|---|---|
| bit errors in 352 bits | 0 | 0 | 0 | 0 | 0 | 0 | lane |
| err bits against the error slicers' decisions | 0 | 0 | 0 | 0 | 0 | 0 | lane |
| eye height at the slicer input, worse half (mV) | 131.8 | 129.9 | 106.1 | 97.5 | 115.9 | 113.0 | lane |
| eye width at the slicer input, at least (ps) | 62.5 | 62.3 | 52.3 | 50.7 | 63.9 | 63.4 | lane |
| deserialiser setup window at the retiming latch, less 30.5 ps of setup (ps) | 51.5 | 59.4 | 63.7 | 93.8 | 77.0 | 69.7 | lane |
| deserialiser hold window at the retiming latch (ps) | 7.3 | 6.3 | 10.0 | 10.6 | 5.5 | 5.0 | lane |
| hold window at the first shift stage (ps) | 9.6 | 13.0 | 13.9 | 19.4 | 6.8 | 9.0 | lane |
| threshold drift over the compared bits (LSB) | 0.32 | 0.38 | 0.36 | 0.29 | 0.38 | 0.45 | lane |
| h1 margin (ps) | 21.9 | 17.3 | 5.8 | -2.5 | 32.0 | 29.4 | `dfe_loop` |
| VGA least bandwidth over a 12 dB span (GHz) | 18.8 | 17.5 | 15.4 | 14.2 | 23.4 | 22.2 | `vga_ac` |
| return loss (dB) | 13.3 | 13.3 | 10.7 | 10.7 | 14.4 | 14.4 | `return_loss` |
| CTLE tail headroom (mV) | 152 | 152 | 143 | 143 | 147 | 147 | `ctle_headroom` |
| slicer offset after trim, worst of 30 seeds (mV) | 4.1 | 5.0 | 6.0 | 6.9 | no figure | no figure | `slicer_offset` |
| energy (pJ/bit) | 0.380 | 0.393 | 0.348 | 0.360 | 0.429 | 0.442 | lane |
| trained boost, gain, h1, h2 | 5, 22, 8, -1 | 5, 22, 8, -1 | 3, 32, 17, 2 | 3, 33, 18, 1 | 7, 34, 7, -1 | 6, 36, 8, 0 | model, in the lane bench |

The mismatch bench has no figure at ff. At both wire loads it stopped on seed 3, whose gain from the pads to the summer at the trained codes was 0.0146 (0.0142 with doubled wires) against 0.03 to 0.29 in the seeds at tt and ss, below what its search can work on (`signoff/pending`).

The eye width is the span of sampling offsets around each slicer's clock edge over which both halves stay open, from the lane's own waveform. The lane's eye is still open at the end of the scan (+36 ps) at every corner, so each width is a lower bound. Each decision is retimed on its own half's clock one cycle after its slicer's edge. The deserialiser's setup window runs from a decision's last crossing of vdd/2 to the rising edge of clock0 (even) or clock180 (odd) that retimes it, less the retiming latch's own setup time, and the hold window from that edge to the decision's next crossing, over the compared bits and the nets that toggle. The latch's setup time is taken as 30.5 ps at every corner, the largest that `deserializer_tb` gives (14.1, 22.8 and 10.8 ps at tt, ss and ff, 30.5 ps at ss with doubled wires), and its hold time, -7.9 to -16.7 ps, is not subtracted. The stream windows run from the retimed net's last crossing to the first shift stage's clock edge and from there to its next crossing. The error slicers set the setup window, and the hold windows are the shortest margins of the block: at the latch the slicer's clock to output less clock0's lag behind ck0, and at the first shift stage the race between the latch opening and the shift stage shutting on the same clock edge. An error decision that the StrongARM has not resolved by precharge is not seen in these windows, which the noise-free lane reads only on its own bits; `slicer_tb` measures it (Blocks).

With every wire load doubled the h1 margin at ss falls below zero (-2.5 ps in `make margins`), while the lane at ss with doubled wires decided every bit. The `dfe_loop` bench holds h1 at full scale and the launching slicer at 20 mV, a harder case than the lane's trained h1. At the h1 code trained at ss in the earlier run (15) the margin with doubled wires was +0.6 ps, against -2.4 ps at full scale (`signoff sim signoff/hesvar.toml dfe_loop --corner ss --at wire_scale=2`, with `--at h1code=15` for the trained code, on the working tree above commit dbf82dc, schematic). The `h1_margin` rows judge the schematic's wire loads (5.8 ps at ss), and no sizing was tried for the doubled wires.

The sampling-margin scan at each corner, from the lane's summer outputs in the sign-off run above and from the model on the same codes and held bits, with the model's statistical eye at an estimated error rate of 1e-12 (the characterised noise, 1.95, 1.91 and 1.59 mV rms, and an assumed 0.3 ps rms of clock jitter). The dotted line marks the characterised sampling instant. The plot is drawn from a finished sign-off run by `.venv/bin/python benches/margin_scan.py --png doc/margin_scan.png`, which reads the lane runs that `signoff run` leaves in `build/signoff/hesvar/spec/lane/{tt,ss,ff}` (`--signoff-run` names another run's folder).

![margin scan](doc/margin_scan.png)

The model's curves follow one bit across the whole scan. Each half of the model decides the bit whose pulse peak lies within half a UI of its sampling instant, and at tt that boundary lies 15 ps before the trained instant, so the earlier scan, which let each phase choose its own bit, followed the neighbouring bit from there and ended 9 to 16 ps before the clock edge. A scan now holds the bits of its middle phase for up to one UI each way. Where the model's eye closes, its own decisions go wrong and the fed-back taps pull it down in a step. The lane's scan reads the summer with the decisions that the slicers took at their own instants, so it shows no such step.

The model applies h1 at once, while the tap settles after the other half's decision. `dfe_loop` runs (h1 at full scale, a 20 mV input, the ripple trough; `signoff sim signoff/hesvar.toml dfe_loop --corner tt,ss,ff` with the deck of this commit on the circuits of commit dbf82dc, read by a script outside the committed benches, schematic) give the part of the h1 step still unsettled at each offset from the receiving slicer's clock edge:

| h1 settling, from the `dfe_loop` waveform | tt | ss | ff |
|---|---|---|---|
| within 10 % of its step from (ps) | -32 | -16 | -42 |
| within 50 % of its step from (ps) | -37 | -24 | -46 |
| unsettled at the clock edge | 0.4 % | 0.4 % | 0.5 % |

The model's eye is optimistic by the unsettled part of twice the h1 level. From the 10 % offsets on that is at most a tenth of twice the h1 level, 4.5 mV at tt's h1 of 22.6 mV (code 12), and at the clock edge, where the model is compared with the lane, at most 0.2 mV. The model's scan is not to be read earlier than those offsets, and the h1 margin (the 10 % offset less 10 ps) stands in for the settling there. At ss, h1 is still 16 % unsettled 18 ps before the clock edge and 65 % at 26 ps, the span in which the lanes' eyes open, so there the lane's early side can lie later than the model's. The bench's decision is slower than the lane's (20 mV at the slicer against the lane's data level), so these offsets are bounds.

`make phase-sweep` ran the transistor lane at ss on the codes that the model bench trained there before the deserialiser's latency was characterised (boost 4, gain 25, h1 14, h2 0, thresholds -1, 0, -40, -39, clock phase 54 ps), with the clock moved from -35 to +35 ps in 5 ps steps (commit ead5827's circuits, schematic, 1,455 to 1,504 CPU seconds a run):

| clock offset (ps) | -35 | -30 | -25 | -20 | -15 | -10 | -5 | 0 | +5 | +10 | +15 | +20 | +25 | +30 | +35 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| bit errors in 352 | 0 | 0 | 26 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| eye height at the clock edge, worse half (mV) | 59.7 | 32.7 | -118.0 | -7.0 | 24.2 | 54.9 | 84.2 | 111.3 | 134.8 | 138.0 | 131.9 | 121.7 | 107.6 | 89.4 | 66.9 |

Only the run at -25 ps made errors, 26 of 352 bits, so the span of clock phase without an error is at least 55 ps (-20 to +35 ps) of the 71.4 ps UI, and the errors lie within 5 ps of -25 ps. At -30 and -35 ps the slicers sample the late part of the previous bit's eye: the eye centre reads -16 to -19 ps against the moved edge, and word alignment moved by one bit against the run at 0 ps. At -20 ps the eye read at the clock edge is -7.0 mV while every bit was decided, which fits a slicer that resolves a few ps after its clock edge, where the eye is open. The trained phase (0 ps) lies 20 to 30 ps after the phases that made errors and at least 35 ps before the next ones.

## Blocks

Each leaf block is one subcircuit in `circuits/`, with the reason for each device size beside it. The levels above them (`rx_frontend`, `dfe_half`, `rx_lane`) are in the same folder and are included by the benches.

| block | function | ports |
|---|---|---|
| rx_term | 200 fF pad per side, 30 + 20 ohm per side to a common mode set by a replica of the CTLE's input device; the CTLE input is the 40 % tap | padp padn outp outn ibias vdd vss |
| ctle | pair with split tails, 700 ohm between the sources, 3-bit switched capacitor bank whose plates are clamped to ground while a bit is on, 260 ohm loads | inp inn outp outn boost[2:0] ibias vdd vss |
| vga | Gilbert cell, 200-fin signal pair on a 1040-fin tail mirrored at 1.25 uA a fin, quad of 192 fins a device with its estimated gate resistance at each gate, 190 ohm loads | inp inn outp outn vcp vcn ibias vdd vss |
| vga_dac | 6-bit gain code to the quad's control voltages, common mode from a replica of the quad; code 0 sets the quad near balance (a split of 0.545 at tt, `signoff/pending`) | gain[5:0] vcp vcn ibias vdd vss |
| dfe_summer | main pair, h1 and h2 signed tap pairs, 200 ohm loads | inp inn d1p d1n d2p d2n ih1p ih1n ih2p ih2n outp outn ibias vdd vss |
| tap_dac | sign-magnitude current DAC, 10 uA step, one set of cells for each half | code[5:0] ip_even in_even ip_odd in_odd ibias vdd vss |
| slicer | StrongARM with a threshold pair, buffered set and clear drivers with keepers; in a data slicer each output rises before the other falls, so that the other half's h1 pair never has both gates low, while an error slicer (`clear_qb_fins=24`) clears qb as fast as q | inp inn refp refn clk q qb vdd vss |
| ref_dac | 8-bit two's-complement threshold, about 1.7 to 1.9 mV a code at the slicer input; two-high current cells with twenty fins a unit, for the matching of the major carry, each under a cascode biased from the input current, so that the supply's ripple reaches neither the cells nor the switches' sources | code[7:0] refp refn ibias vdd vss |
| clock_buffer | 100 ohm input, AC-coupled self-biased inverters, drivers for the slicers and the deserialiser | ckp ckn ck0 ck180 dck0 dck180 vdd vss |
| deserializer | a retiming latch per decision on its own half's clock, which shuts one 7 GHz cycle after the slicer's edge, then C2MOS shift registers on the other half's clock, static word latches loaded in one clock phase with their enable decoded a cycle early from a divide-by-16 Johnson counter, a two-flop reset synchroniser on its own clock; words change on the falling edge of wclk | de do ee eo ck0 ck180 rstn data[31:0] err[31:0] wclk vdd vss |
| bias | the 50 uA reference mirrored into 20 uA for each block; a loop holds the nmos mirror's drain at the reference diode's voltage, and every output but the termination's is cascoded, so the currents do not follow the supply | iref ibias_* vdd vss |

The kit's cards carry no junction capacitance and no gate resistance. Every device carries source and drain junction geometry of one fin pitch (27 nm) by one contacted gate pitch (54 nm) a fin, with both 54 nm walls, and half of that on a diffusion shared by two stacked devices (the fin and gate pitches of the ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4). With BSIM-CMG's default junction capacitances this adds 0.050 fF a fin to the 0.011 fF of overlap (`benches/junction_tb.sp` at tt). Every net carries 0.15 fF of local wire, and the nets that cross the slice carry estimates from a floorplan sketch at 0.2 fF/um, written beside them in `rx_lane.sp`, `dfe_half.sp` and `rx_frontend.sp`:

| net | estimate a side |
|---|---|
| termination tap to the CTLE | 2.4 fF |
| VGA outputs to both summers | 3.4 fF |
| summer outputs to the data and error slicers | 1.6 fF |
| slicer clocks ck0, ck180 | 3.2 fF |
| deserialiser clocks | 4 fF |
| data decisions to the other half's h1 pair, the own h2 pair and the deserialiser | 8.6 fF (3.6 fF on the complement) |
| error decisions to the deserialiser | 6 fF |

Every resistor is written `{R*res_scale}`, every capacitor `{C*cap_scale}` and every wire load `{C*1f*wire_scale*cap_scale}`, so the corners spread them and the stretch rows double the wires.

The blocks' figures at each corner, from the sign-off run above (`vga_ac`, `return_loss`, `ctle_headroom`, `dfe_loop`) and from `signoff sim` runs of the design decks on the circuits of commit 19d2ffa, all schematic:

| block figure | tt | ss | ff | run |
|---|---|---|---|---|
| VGA least -3 dB bandwidth over a gain span of at least 12 dB (GHz) | 18.8 | 15.4 (15.8 at 0 C) | 23.4 | `vga_ac`, driven by the CTLE, loaded by both summers, biased from the bias block (tt and ff from `signoff sim`) |
| VGA gain span, and gain at the top code (dB) | 12.5, 5.4 | 12.5, 4.8 (12.4, 6.6 at 0 C) | 12.4, 4.0 | `vga_ac` |
| return loss, 10 MHz to 7 GHz (dB) | 13.3 | 10.7 | 14.4 | `return_loss` |
| least CTLE tail voltage on a long run at the ripple trough (mV) | 152 | 143 | 147 | `ctle_headroom` |
| slicer clock to the later of q and qb at 20 mV into the lane's decision load (ps) | 42.1 | 58.2 | 31.4 | `slicer_tb.sp` |
| slicer clock to q at 20 mV in the h1 loop, at the ripple trough (ps) | 30.2 | 42.3 | 22.7 | `dfe_loop` |
| slicer hysteresis (mV) | 0.45 | 1.09 | 0.06 | `slicer_tb.sp` |
| error slicer at code -41, time from its clock to a valid output 0.1 / 0.2 / 0.3 mV above its threshold (ps) | 68 / 52 / 37 | 182 / 97 / 83 | see below | `slicer_tb.sp` |
| error slicer, the same below its threshold (ps) | 59 / 49 / 39 | 91 / 83 / 78 | 49 / 44 / 36 | `slicer_tb.sp` |
| clock buffer delay, pins to ck0 (ps) | 30.7 | 38.9 | 24.8 | `clock_buffer_tb.sp` |
| clock buffer edges at the slicers (ps) | 9.4 | 14.0 | 7.0 | `clock_buffer_tb.sp` |
| ref_dac threshold step on the clock buffer in continuous operation (mV a code) | 1.93 | 1.93 | 1.68 | the characterisation in `lane` |
| deserialiser retiming latch setup and hold (ps) | 14.1, -10.8 | 22.8, -12.4 | 10.8, -7.9 | `deserializer_tb.sp` |
| deserialiser setup and hold windows after the latch's own times (ps) | 23.9, 8.3 | 19.8, 4.0 | 24.4, 8.8 | `deserializer_tb.sp` |
| deserialiser, word errors and latency over three reset phases | 0, 48.69 UI | 0, 48.97 UI | 0, 48.52 UI | `deserializer_tb.sp` |
| deserialiser power (uW) | 336 | 308 | 379 | `deserializer_tb.sp` |
| deserialiser, delay from the fall of wclk to data and err (ps) | 82.7 to 155.3 | 86.3 to 160.9 | 79.9 to 152.0 | `deserializer_tb.sp` |
| junction capacitance a fin (fF) | 0.050 | 0.050 | 0.049 | `junction_tb.sp` |
| deserialiser latency from the slicers' ck0 edge to wclk, and the `latency_bits` written (UI, bits) | 48.66, 49 | 48.93, 49 | 48.49, 49 | the characterisation in the `lane` bench |

With doubled wire loads at ss `deserializer_tb.sp` gives a latch setup of 30.5 ps and hold of -16.7 ps, windows of 14.7 and 5.2 ps, no word error, 49.20 UI and 88.6 to 165.1 ps from the fall of wclk. In the error slicer's case the capture edge is the slicer's next clock edge less 30.5 ps of latch setup, about 112 ps after its clock edge. At ss a decision 0.1 mV above the threshold changes only in the next evaluation. At ff the first evaluation of an input 0.1 to 0.3 mV above the threshold is right at the capture edge, but the next evaluation of the same input decides the other way, so the deck reads those three decisions as never valid (285 ps) and counts two as wrong. Neither is explained yet, and both stand in `signoff/pending`. The deck checks its timing measurement on known waveforms inside the deck (`err_known_answer_failures`, 0 at every corner). `ref_dac_tb.sp` now also runs a ref_dac at codes -41, +41 and 0 on the bias block from a supply with 30 mVpp of ripple at 100 MHz and prints the threshold's peak-to-peak move (`ripple_drift_lsb`: 0.16, 0.22 and 0.17 LSB at tt, ss and ff on the first cascoded design, whose small bits' cascodes were then made taller; the committed design was not rerun in this deck, which costs about 1,300 CPU seconds a corner). Its ripple measurement was checked on known-answer decks outside the committed tests.

The slicer's output latch is sized for the first tap, not for its own clock to output. Each clear driver acts a stage before the other output's set driver, so with equal drivers the other half's h1 pair crossed over near 0.3 V with both devices almost off, its tail dipped by about 0.1 V, and the summer overshot its step for about 40 ps at ss. The set drivers are now strong and the clear drivers weak, so each rising output leads the falling one. The falling qb is therefore late by design, and `slicer_tb.sp` reads the later of the two outputs. `doc/failures.rst` keeps both attempts. An error slicer drives only the deserialiser, so it takes the same cell with a 24-fin qb clear driver in place of 6. Near its threshold a StrongARM gives only a short pulse before precharge, and with the weak driver the keepers restored the last decision, so at ss a decision 0.1 to 0.2 mV above the threshold changed only in the next evaluation.

### Front-end headroom

The front end's stack is worked at ss with the supply at its ripple trough (0.650 V, 100 C, resistors +20 %), the top gain code and 50 mV at the VGA input. The CTLE's 260 ohm loads drop 0.22 V and put its output at 0.43 V. The side of the VGA's signal pair that carries the peak (3.8 uA a fin) needs 0.33 V of gate-source voltage, so the tail has 0.12 V of drain. The tail is therefore mirrored at 1.25 uA a fin (a 16-fin diode and a 1040-fin tail, 1.3 mA from the bias block's 20 uA), where its saturation voltage is about 0.10 V. A wider signal pair would leave the tail more room, but at 400 fins the input peak compressed the gain by 1.3 dB. Above the pair the quad's gates sit at the gain DAC's replica level, 0.61 V at the top code, which leaves the pair 0.155 V of drain against its 0.131 V saturation voltage, and the loads drop 0.13 V at balance (`vga_ac` operating points at ss and 0.650 V on the working tree above commit dbf82dc, before the bias block's change, schematic).

Every tail holds its drain voltage at or above its own saturation voltage there, and `vga_ac` prints each tail's margin, which three project rows hold at zero or more:

| tail | drain voltage (mV) | margin to saturation (mV) | the same at 0 C (mV) |
|---|---|---|---|
| CTLE | 175.9 | 37.8 | 161.3, 42.4 |
| VGA | 110.8 | 10.7 | 93.7, 11.6 |
| summers | 183.7 | 45.5 | 174.0, 55.1 |

(`vga_ac` at ss and 0.650 V in the sign-off run of commit 19d2ffa, and at 0 C from `make crossed` on that commit, schematic.) The VGA's margin, 10.7 mV, is the smallest. The new bias block gives the CTLE its full 20 uA where the old one gave it about 6 % less, which lowers the CTLE's output and with it the VGA tail's drain.

A saturated tail carries its mirror ratio at every corner, so the VGA runs at 1.28 mA at tt and 1.42 mA at ff, where the earlier tail, in its linear region at ss, drew 1.60 and 1.75 mA. The CTLE's output common mode is set by its loads, not by a replica of the VGA's signal pair. The termination's output of the bias block is not cascoded, because the termination's replica node sits at about 0.55 V: it delivers about 16.5 uA at ss and 0.650 V and 22 uA at ff (operating points of the bias block loaded by each block's input device, in decks outside the committed benches), so the termination's common mode sits below its 0.55 V aim at ss.

### VGA and its degeneration

Each quad device (192 fins) is drawn as 16 fingers of 12 fins with the gate contacted at one end. BSIM-CMG's gate resistance relation, (RGEXT/NGCON + RGFIN·NFIN/3)/NF, with an assumed 30 ohm a fin and 60 ohm a contact, gives (60 + 30·12/3)/16 = 11 ohm, which is placed at each quad gate as `{rg*res_scale}`. At balance a quad device has gm of 7.1 mS at tt and 5.4 mS at ss, so rg·gm is 0.08 and 0.07.

The specification gives each quad source a degeneration resistor RE, so that the bandwidth holds at mid gain (K. Ohhata et al., "40-Gb/s Analog IC Chipset for Optical Receivers — AGC Amplifier, Full-Wave Rectifier and Decision Circuit — Implemented Using Self-Aligned SiGe HBTs", Section II.A, equations (1) to (4)). The quad carries none, because in the FinFET quad the gate resistance does not produce the mid-gain dip that RE corrects.

#### Alpha of the FinFET quad

The signal pair's drain current i enters the pair drain, which carries a fixed capacitance Ca (the pair's drain junction and gate-drain overlap). It divides between the quad devices Q3 and Q4, with transconductances gm3 and gm4. Each has its gate resistance rg to its control line, which is an AC ground for the differential signal, its source junction Cj, and, in the specification's circuit, a resistor RE between the pair drain and its source. The gate-source capacitance of each device is split into a part that follows its current and a part that does not:

    Cgs = τ·gm + Cf

In the bipolar reference all of the charging capacitance is of the first kind (the diffusion capacitance gm·τF), and Cf, Cj and Ca are taken as zero. In the FinFET the overlap and fringe capacitance and much of the channel charge do not follow the current. A straight-line fit of the model's cgs against gm, over both devices at every gain code, gives the values in the table below. About 55 % of Cgs at balance is fixed, and the junctions on the pair drain are several times larger than Cgs.

The current gain of the stage, Gi = (i3 - i4)/i, keeps the reference's DC value (its equation (2)):

    Gi0 = (gm3 - gm4) / (gm3 + gm4 + 2·RE·gm3·gm4)

Its first-order time constant T, with Gi(s) ≈ Gi0/(1 + s·T), is written as T = τ(1 + α), so that α becomes the reference's equation (3) when Cf, Cj and Ca are zero. With u = 1 + gm·RE, the time constant at balance (gm3 = gm4 = gm) is

    T_bal = [τ(1 + gm(rg + 2RE)) + u²·Ca/(2gm) + Cf(1/gm + RE - RE(rg + RE)·gm) + Cj(1/gm + RE - RE²·gm)] / u

and with Q4 off (gm4 = 0, gm3 = gm_e) it is

    T_end = τ + (Ca + 2Cj + 2Cf)/gm_e + RE(Ca + Cj + Cf)

In the reference, alpha is gm(rb + RE)/(1 + gm·RE) at balance and zero at the ends, which is the mid-gain dip. Here the fixed capacitance makes alpha large at both, and larger at the ends (table below), so the bandwidth is highest near balance and falls towards the top code.

Without RE the two time constants are

    T_bal = τ(1 + gm·rg) + (Ca + 2Cj + 2Cf)/(2gm)
    T_end = τ + (Ca + 2Cj + 2Cf)/gm_e

The gate resistance appears only in τ·gm·rg. The fixed part Cf puts the same rg·Cf on both branches, which divides them alike and drops out of the split. The fixed capacitance is charged by gm3 + gm4, which is largest at balance whenever gm grows more slowly than the current (gm_e is 1.51 gm here, against 2 gm for a device whose gm follows its current). Balance becomes the slow point only where

    gm·rg > (2gm/gm_e - 1)·(Ca + 2Cj + 2Cf)/(2τ·gm)

At balance RE changes T_bal at the rate Ca/2 + τ·gm(1 - gm·rg) - Cf·gm·rg (at RE = 0), so RE shortens it only where

    gm·rg > (τ·gm + Ca/2)/(τ·gm + Cf)

which is the reference's gm·rb > 1 when Cf and Ca are zero. At the ends RE always lengthens T, by RE(Ca + Cj + Cf). RE can therefore flatten the bandwidth across gain only where the gate resistance has already made balance the slowest point, and even there it partly does so by slowing the ends. At the finger plan's rg·gm of 0.08 neither condition holds.

The formulas are first order in frequency and use the fitted capacitances. `benches/vga_split.py` prints T_bal - T_end beside the change in 1/(2π·f3dB) of the whole chain from code 1 to the top code. The two agree in sign and size at the plan's rg, with and without RE. At rg·gm = 4 the estimate gives 0.2 ps against 3.7 ps in the chain, because the gate's own pole, rg times the whole gate capacitance, then comes close to the band. The chain's own crossover, where code 1 and the top code have equal bandwidth, lies near rg·gm = 1, below the first-order threshold.

| quantity | tt | ss |
|---|---|---|
| τ, current-scaling part of Cgs per unit gm (ps) | 0.262 | 0.291 |
| Cf, fixed part of Cgs (fF) | 2.26 | 2.11 |
| fixed share of Cgs at balance | 0.55 | 0.57 |
| Cj, source junction of a quad device (fF) | 9.73 | 9.83 |
| Ca, pair drain junction and overlap (fF) | 13.13 | 12.83 |
| gm_e/gm, conducting device at the top code against balance | 1.51 | 1.50 |
| alpha at balance and at the top code, no RE, plan rg | 10.0, 13.1 | 11.7, 15.5 |
| alpha at balance and at the top code, RE, plan rg | 10.9, 18.5 | 12.7, 21.2 |
| rg·gm above which balance is the slow point (first order) | 3.2 | 3.8 |
| rg·gm above which RE speeds balance (first order) | 2.0 | 2.2 |
| T_bal - T_end without RE, first order and chain (ps) | -0.82, -1.01 | -1.10, -1.34 |
| T_bal - T_end with RE, first order and chain (ps) | -1.99, -1.75 | -2.48, -2.50 |
| T_bal - T_end at rg·gm = 4 without RE, first order and chain (ps) | 0.20, 3.66 | 0.05, 3.79 |

#### Split sweep at equal gain

`vga_split` drives two copies of the VGA, each from its own CTLE at the lowest boost and loaded by both summers. The plain arm is the cell on the gain DAC, at every code from 1 to 63. The other arm is a copy of the cell with RE in each quad source (56 ohm, 67 ohm at ss) on ideal control lines, since the DAC would need its own redesign for it. Its control common mode is raised by I·RE, with I the quad device's current at balance (17 mV at tt, 19 mV at ss), so that its pair drain sits at the plain pair's level at balance. At each code its control step is searched until its gain at 100 MHz equals the plain arm's within 0.002 dB. The larger step lifts the conducting gate further, so at the upper codes the RE arm's pair has up to 18 mV (22 mV at ss) more drain voltage than the plain pair, which favours RE, and the bench fails if the RE pair ever sits more than 1 mV below the plain pair. Each pair of equal-gain points is swept from 100 MHz to 100 GHz at the plan's rg and with rg set for rg·gm of 1 and 4 in both arms. The span is read as in `vga_ac`, from the top code down to the first code 12 dB below it, and the arms are compared over the same gains. At the top code the bench also holds 50 mV at each VGA input through its CTLE's offset and reads the fall of the gain at 100 MHz. It then sets the RE arm fully split (0.6 V step) with its pair drain held at the plain pair's level, which gives its highest gain on equal headroom. One corner takes about 90 CPU seconds.

`signoff sim signoff/hesvar.toml vga_split --corner tt,ss` on commit 19d2ffa, schematic:

| figure | tt | ss |
|---|---|---|
| least bandwidth over the span without RE / with RE, plan rg (GHz) | 18.76 / 17.07 | 15.39 / 13.71 |
| spread of the bandwidth over the span without RE / with RE, plan rg (GHz) | 2.27 / 3.40 | 2.08 / 3.30 |
| least bandwidth without RE / with RE, rg·gm = 1 (GHz) | 19.50 / 17.58 | 16.01 / 14.10 |
| spread without RE / with RE, rg·gm = 1 (GHz) | 0.22 / 2.13 | 0.41 / 2.35 |
| least bandwidth without RE / with RE, rg·gm = 4 (GHz) | 14.81 / 16.68 | 12.69 / 14.10 |
| spread without RE / with RE, rg·gm = 4 (GHz) | 6.27 / 2.06 | 4.56 / 1.23 |
| gain at the top code, and the span below it (dB) | 5.37, 12.50 | 4.80, 12.41 |
| gain at code 1 without RE (dB) | -18.55 | -19.96 |
| gain at code 1 and at the top code with RE on the DAC's own steps (dB) | -25.05, 4.43 | -25.86, 3.96 |
| control step for the top code's gain without RE / with RE (V) | 0.222 / 0.298 | 0.258 / 0.351 |
| control step with RE against without, at code 1 | 2.09 | 1.96 |
| highest gain with RE on the plain pair's drain level, fully split (dB) | 5.07 | 4.57 |
| fall of the top code's gain with 50 mV at the input, without RE / with RE (dB) | 0.99 / 1.18 | 0.67 / 0.80 |
| least quad drain-source voltage without RE / with RE (mV) | 243 / 190 | 223 / 161 |
| largest gain difference between the arms (dB) | 0.0018 | 0.0019 |

At the plan's gate resistance the bandwidth is highest near balance and lowest at the top code. At equal gain RE lowers the least bandwidth over the span by 1.7 GHz at both corners and widens its spread. At rg·gm = 1 the quad without RE is flat within 0.41 GHz, and with RE its spread grows to 2.1 and 2.3 GHz. Only at rg·gm = 4 does the bandwidth dip at mid gain, and there RE flattens it, from a spread of 6.3 to 2.1 GHz at tt and from 4.6 to 1.2 GHz at ss, and raises the least bandwidth by 1.9 and 1.4 GHz. Even then the least bandwidth with RE stays below that of the quad at the plan's rg without RE (16.68 against 18.76 GHz at tt, 14.10 against 15.39 GHz at ss), and that rg is 51 to 56 times the finger plan's.

RE also changes the gain law. On the DAC's own steps it costs 6.5 dB at code 1 and 0.9 dB at the top code at tt (5.9 and 0.8 dB at ss), and the top code's gain needs a 1.35 times larger control step at tt (1.36 at ss). Held on the plain pair's drain level, the RE arm fully split stays 0.30 dB (0.23 dB at ss) below the plain arm's top gain. The degenerated quad presents (1 + gm·RE)/gm at the pair drain in place of 1/gm, so more of the signal current is lost in the pair's own output conductance. RE adds 0.18 dB (0.13 dB at ss) to the top code's compression at 50 mV, although its pair has the more drain voltage, and it takes 54 to 62 mV from the quad's drain-source voltage.

The quad therefore carries no RE, and the gain DAC's replica of the quad carries none either. The departure from the specification stands in `signoff/pending` with this section as its reason.

![vga split](doc/vga_split.png)

## Crossed corners

The specification spreads the passives (±20 %) over the corners, while the supply (0.665 to 0.735 V) and the temperature (0 to 100 C) may take any value with each process. Each locked corner ties all three to one value. `make crossed` runs every design and sign-off deck through `signoff sim` at two crossings: `ss_cold` (`--corner ss --at temp=0`, ss devices at 0.665 V and 0 C with the passives at +20 %) and `ff_hot_low_vdd` (`--corner ff --at vdd=0.665 --at temp=100`, with the passives at -20 %). With the passives against the devices the slice fails (datasheet, Operating conditions). On the circuits of commit 19d2ffa only the sign-off decks were run at the two crossings (`signoff sim` on that commit, schematic); the design decks' crossed figures of earlier circuits were dropped.

| deck | figures | `ss_cold` | `ff_hot_low_vdd` | locked ss / ff | limit |
|---|---|---|---|---|---|
| `vga_ac` | least bandwidth over the span (GHz), span (dB), gain at the top code (dB) | 15.8, 12.4, 6.6 | 22.7, 12.6, 1.8 | 15.4, 12.5, 4.8 / 23.4, 12.4, 4.0 | at least 9 GHz over at least 12 dB |
| `vga_ac` at 0.650 V | VGA tail's margin to its saturation voltage (mV) | 11.6 | | 10.7 / | at least 0 at ss |
| `return_loss` | least return loss, 10 MHz to 7 GHz (dB) | 10.71 | 14.41 | 10.71 / 14.41 | at least 10 |
| `ctle_headroom` | least CTLE tail voltage (mV) | 135 | 147 | 143 / 147 | at least 100 |
| `dfe_loop` | h1 margin, slicer clock to output (ps), gain code | 9.7, 39.8, 8 | 25.9, 27.6, 52 | 5.8, 42.3, 20 / 32.0, 22.7, 28 | margin at least 0 |

At `ff_hot_low_vdd` the VGA's top code gives 1.8 dB, 2.2 dB below the locked ff corner, because its loads are 20 % below nominal, and `dfe_loop` then takes gain code 52 to put 80 mV on the summers. A one-off run of `dfe_loop` at `ss_passives_low` (ss devices, 0.665 V, 100 C, passives -20 %), made from the deck that `signoff sim --corner ss` wrote with res_scale and cap_scale set to 0.8 and run by hand on the working tree above commit dbf82dc, gave an h1 margin of 11.8 ps at gain code 63, where the earlier deck, which held code 22, gave no figure. Neither the lane nor the model was run at `ss_cold` or `ff_hot_low_vdd`, so the trained codes and the eye there are not known.

## Logic

`rtl/` holds the slice's logic in synthesisable SystemVerilog, in one clock domain (`wclk`, 437.5 MHz). `rx_logic` is the top level, with an APB3 register port, the codes to the analog blocks and the sequencer's status. The reset `rst_n` is asserted at once and released through two flops. Bit 0 of `data` and `err` is the earliest bit, and even bits come from the even half, so each bit is compared against its own slicer's trim.

| module | function |
|---|---|
| rx_logic | top level, input word registers, reset synchroniser, code formats (sign-magnitude taps, two's-complement thresholds) |
| rx_regs | control, commands, manual codes, LMS steps, phase lengths, time-outs, status, link events, error and unlocked-word counts |
| rx_sequencer | reset, offset calibration, CTLE sweep with eye search, final LMS, wait for lock, mission mode with its loss-of-signal freeze, failed state with its cause |
| offset_cal | VGA muted, successive approximation of all four thresholds at once, 8 steps and a check of 256 words, 4 samples of each slicer a word |
| lms | sign-sign LMS on gain, h1, h2, dLev1 and dLev0, and the eye search |
| prbs7_checker | PRBS7 (x^7 + x^6 + 1) on 32 bits a word, self-seeding, free-running after lock |
| signal_detect | loss-of-signal test in mission mode: the share of data bits equal to the bit two before, over each window |

After reset the bring-up starts without any register access. Offset calibration mutes the path (gain code 0, taps 0) and searches each slicer's threshold for an even split of ones and zeros. A slicer whose code ends at either end of its range with a split outside 40 to 60 % fails calibration, and STATUS names it. The CTLE sweep then runs LMS at each code, coarse steps first and fine steps after, starting from the previous code's values. After LMS at a code the loops freeze and the error slicers' threshold is searched downward from dLev1 on data-1 bits in 6 steps of 256 words, which gives the inner eye edge. Each code's edge is kept for readback in CODE_RECORD0 to 7. The gain, taps and levels are kept only for the best edge so far, and the first code, or a later one with a strictly higher edge, replaces them. The final phase starts from that record and ends once the level is within the dead band, and the sequencer enters mission mode when the PRBS7 checker locks. LMS keeps running in mission mode.

Offset calibration samples each slicer on 4 of its 16 bits a word (bits 0, 8, 16 and 24 of its half), which gives about 1,000 samples in a step of 256 words, and it counts at most the first 1,023 words of a step after the blanked ones.

Each word gives one vote per loop, the majority of sign(error) times sign(regressor) over those of bits 0, 1, 8, 9, 16, 17, 24 and 25 that the current level applies to. A loop moves at most one step a word, so voting on every bit would not speed it up. The error slicers' threshold alternates every 64 words between trim + dLev1 (data-1 bits) and trim - dLev0 (data-0 bits), and the first 8 words after every threshold change are left out of every count to cover the deserialiser's latency. The data slicers sit at trim + (dLev1 - dLev0)/2, which removes the offset that the mute hid. The gain loop compares (dLev1 + dLev0)/2 with its target every 16 words and moves only outside a dead band of 2 LSB. The target (40 codes) holds the trained data level inside the path's 1 dB compression at every corner.

| phase | words |
|---|---|
| reset | 16 |
| offset calibration, 8 steps and a check of 256 words | 2,304 |
| CTLE sweep, 8 codes of 12,288 LMS words and 1,536 eye-search words | 110,592 |
| final LMS at the chosen code | 32,768 |
| mission mode reached on the model, counted from the release of rst_n | 145,702 |

A restart, or leaving manual mode, runs the whole bring-up again from the reset state, and entering the reset state re-initialises the loops (levels at the target, gain at its start code, taps at 0). A failure in the reset state or in offset calibration leaves the path muted (gain 0, taps 0, thresholds 0) whatever ran before. A failure in a later state holds the codes that it failed at.

In mission mode the logic watches the decisions themselves for a loss of signal. A dead path either decides every bit alike (an offset beyond the h1 level) or lets h1 sustain a 1010 pattern, and both repeat the bit two before in every position, while live data repeats it about half the time. Over each window of SIGNAL_WINDOW words (64 by default) the logic counts which of data bits 0, 1, 8, 9, 16, 17, 24 and 25 equal the bit two before, and a window in which more than 90 % are equal freezes every loop with its codes held and sets the sticky `signal_lost` bit in LINK. The test sums 5 r - 36 over the window's words, r being a word's repeated bits, and a positive sum marks the window, so the threshold follows the words that the window actually counted. The loops resume once a window shows the signal again and the PRBS7 checker has relocked. A level test on the loops could not serve here, because an offset beyond h1 leaves dLev0 at its old value and a sustained 1010 pattern lets the taps climb to meet the levels. The test runs in mission mode only, so the muted path of offset calibration, the start of each CTLE code and the gain ramp never reach it. A clock-like 1010 pattern at the pads is taken for a dead path. Words that arrive in mission mode while the checker is out of lock are counted in UNLOCKED_WORDS, so that an outage shows beside ERROR_COUNT, which counts errors only while the checker is locked.

### Registers

The registers may be written at any time. Each phase length (WINDOW[31:16] for the reset state, SWEEP_WORDS, COARSE_WORDS, FINAL_WORDS), each step length (CAL_WORDS for the steps of offset calibration, EYE_WORDS for those of the eye search), the level loops' window and blanked words (WINDOW[15:0]), the gain interval and SIGNAL_WINDOW are taken when their phase, step or window starts. A length written during its phase therefore acts from the next one and never wraps a count. Each time-out is a register of its own, counted in units of 16 words and taken when its state starts, so that it can be set below its state's length, and a time-out of 0 never fires. The commands (restart, clear the counts) sit in COMMAND, apart from the levels in CONTROL, so that no command write changes start, manual or mission LMS. A restart or the reset state also ends an eye search in progress.

The register port is APB3 on `wclk`, with no wait states. Addresses are byte addresses of 32-bit registers. A read or write of an address that is not in the table, or that is not a multiple of 4, completes with `pslverr` asserted, and a write to a read-only register is ignored. Bits outside a register's fields read 0. Threshold codes and levels are in LSB of the ref_dac (1.7 to 1.9 mV at the slicer input over the corners, as the characterisation measures it), and `h1` and `h2` are read in the sign-magnitude format of their ports.

| address | name | access | reset value | meaning |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | 0x0000_0005 | [0] start: 1 runs the bring-up, 0 holds the sequencer idle. [1] manual: codes come from MANUAL_CODES and MANUAL_REFS, and the sequencer is held idle. [2] mission_lms: the loops keep running in mission mode |
| 0x04 | STATUS | RO | 0x0000_0000 | [3:0] sequencer state. [4] PRBS7 lock. [5] failed. [6] (dLev1 + dLev0)/2 within the dead band of the target. [7] loops frozen by a loss of signal. [10:8] failure cause. [15:12] slicers that failed calibration (bit 0 data even, 1 data odd, 2 error even, 3 error odd). [18:16] CTLE code set by the sequencer |
| 0x08 | CODES | RO | 0x0000_0000 | codes on the ports: [2:0] boost, [13:8] gain, [21:16] h1, [29:24] h2 |
| 0x0C | REFS | RO | 0x0000_0000 | thresholds on the ports: [7:0] data even, [15:8] data odd, [23:16] error even, [31:24] error odd |
| 0x10 | MANUAL_CODES | RW | 0x0000_0000 | codes used when CONTROL[1] is set, laid out as CODES |
| 0x14 | MANUAL_REFS | RW | 0x0000_0000 | thresholds used when CONTROL[1] is set, laid out as REFS |
| 0x18 | STEPS | RW | 0x0026_0506 | LMS step sizes as shifts, one step being 2^shift/256 of a code (shift 0 to 8): [3:0] levels coarse, [7:4] levels fine, [11:8] taps coarse, [15:12] taps fine, [19:16] gain coarse, [23:20] gain fine |
| 0x1C | GAIN_LOOP | RW | 0x2010_0228 | [7:0] target for (dLev1 + dLev0)/2 (40). [11:8] dead band (2). [23:16] words between gain updates (16). [29:24] gain code at the start of the sweep (32) |
| 0x20 | WINDOW | RW | 0x0010_0840 | [7:0] words between changes of the error slicers' level (64). [15:8] words left out of every count after a threshold change (8). [31:16] words in the reset state (16) |
| 0x24 | CAL_WORDS | RW | 256 | [15:0] words in each step of offset calibration and in its check |
| 0x28 | SWEEP_WORDS | RW | 12,288 | [15:0] LMS words at each CTLE code |
| 0x2C | COARSE_WORDS | RW | 2,048 | [15:0] words of coarse steps at the start of each CTLE code |
| 0x30 | EYE_WORDS | RW | 256 | [15:0] words in each of the 6 steps of the eye search |
| 0x34 | FINAL_WORDS | RW | 32,768 | [15:0] least number of LMS words at the chosen code |
| 0x38 | TIMEOUT_RESET | RW | 16 | [12:0] time-out of the reset state, in units of 16 words (256 words) |
| 0x3C | TIMEOUT_CAL | RW | 288 | [12:0] time-out of offset calibration, in units of 16 words (4,608 words) |
| 0x40 | TIMEOUT_SWEEP | RW | 1,536 | [12:0] time-out of LMS at one CTLE code, in units of 16 words (24,576 words) |
| 0x44 | TIMEOUT_EYE | RW | 192 | [12:0] time-out of the eye search at one CTLE code, in units of 16 words (3,072 words) |
| 0x48 | TIMEOUT_FINAL | RW | 4,096 | [12:0] time-out of the final LMS, which ends only once the level is within the dead band, in units of 16 words (65,536 words) |
| 0x4C | TIMEOUT_LOCK | RW | 256 | [12:0] time-out of the wait for PRBS7 lock, in units of 16 words (4,096 words) |
| 0x50 | ERROR_COUNT | RO | 0 | bit errors counted by the PRBS7 checker in mission mode, saturating |
| 0x54 | WORD_COUNT | RO | 0 | words checked in mission mode while the checker is locked, saturating |
| 0x58 | LEVELS | RO | 0x0000_0000 | [6:0] dLev1, [14:8] dLev0, [23:16] error slicers' offset from their trim, [31:24] data slicers' offset from their trim, (dLev1 - dLev0)/2 |
| 0x5C | TRIMS | RO | 0x0000_0000 | calibrated trims: [7:0] data even, [15:8] data odd, [23:16] error even, [31:24] error odd |
| 0x60 to 0x7C | CODE_RECORD0 to 7 | RO | 0x0000_0000 | one register for each CTLE code, written at the end of its eye search: [7:0] inner eye edge (two's complement) |
| 0x80 | LINK | RW1C | 0x0000_0000 | [0] signal_lost: a window in mission mode showed no signal (sticky, writing 1 clears it). [1] lock_lost: the PRBS7 checker lost lock in mission mode (sticky, writing 1 clears it). [8] loops frozen now (read only). [9] the last window showed no signal (read only) |
| 0x84 | SIGNAL_WINDOW | RW | 64 | [15:0] words in each window of the loss-of-signal test (0 disables the test) |
| 0x88 | UNLOCKED_WORDS | RO | 0 | words in mission mode while the checker is out of lock, saturating |
| 0x8C | COMMAND | WO | 0x0000_0000 | [0] writing 1 starts the bring-up again from the reset state. [1] writing 1 clears ERROR_COUNT, WORD_COUNT and UNLOCKED_WORDS. Reads 0, and each command acts on the word after the write |

The sequencer's states, as read in STATUS[3:0] and on the `state` port:

| state | name | codes driven |
|---|---|---|
| 0 | idle | all zero |
| 1 | reset | all zero, for WINDOW[31:16] words |
| 2 | offset calibration | gain 0 (muted), taps 0, thresholds from the search |
| 3 | sweep, LMS at one CTLE code | from the loops |
| 4 | sweep, eye search at one CTLE code | loops frozen, error thresholds from the search |
| 5 | final LMS at the chosen code | from the loops |
| 6 | wait for PRBS7 lock | from the loops |
| 7 | mission mode | from the loops, which keep running while CONTROL[2] is set |
| 8 | failed | held, with the path muted after a failure in the reset state or in offset calibration |

The failure causes in STATUS[10:8]:

| cause | meaning |
|---|---|
| 0 | none |
| 1 | offset calibration ended at an end code with a split outside 40 to 60 %, on the slicers in STATUS[15:12] |
| 2 | time-out in the reset state |
| 3 | time-out in offset calibration |
| 4 | time-out in LMS at a CTLE code |
| 5 | time-out in the eye search |
| 6 | time-out in the final LMS (the level did not reach the target's dead band) |
| 7 | time-out waiting for PRBS7 lock |

`make logic` runs the Verilator lint (`-Wall`, clean), a Yosys synthesis to ASAP7 LVT cells at tt as a smoke test (6,538 cells, 1,094 of them flops, 695 of those with asynchronous set and reset), the Icarus reset test and the logic bench into `build/tb/`. Registers that a phase loads before it reads them (phase and step counts, the calibration balances, the input words, the best record's levels) carry no reset. Every output, and every register that a read can reach, keeps one. The routed flow is under Flow below.

The logic bench (`tb/logic_bench.cpp`, run by `tb/logic_bench.sh` as the `logic` bench) closes the loops around the model's C++ core on a synthetic characterisation (`tests/cases/model/`) and runs these cases:

| case | checks |
|---|---|
| normal_bringup | mission mode within 200,000 words, lock, no bit errors in the checker or against the bits sent, `lms_words` under 200,000 on a 250,000-word run |
| calibration_data_odd_high | an offset 50 mV beyond the trim range on the odd data slicer: failed, cause calibration, that slicer only |
| calibration_error_even_low | the same offset, negative, on the even error slicer: failed, cause calibration, that slicer only |
| calibration_in_range | offsets of 0.8, -0.16, 0 and -0.6 of the trim range: every trim within 1 LSB of the value that cancels its slicer's offset |
| error_count_once | 40 isolated bit errors in mission mode count as 40 |
| dead_path | no signal at the summer: no lock, failed |
| all_zero_stream | an all-zero stream from the deserialiser: no lock, failed |
| sweep_choice_code_2, sweep_choice_code_6 | every CTLE code but one has an extra pole at 3 GHz: that code is chosen |
| lock_timeout_prbs9 | a PRBS9 source: the loops train, no lock, failed on the lock time-out |
| final_timeout_weak_path | VGA gain divided by 10: the gain reaches code 63 and the final phase times out |
| sweep_timeout | sweep time-out set below the sweep's length: failed on the sweep time-out |
| outage_dead_no_offset | a dead path for 100,000 words in mission mode, h1 sustaining 1010: loops frozen during the outage with every code within 2 LSB of its earlier value, `signal_lost` and `lock_lost` set, the outage in UNLOCKED_WORDS (100,000 words, within a few hundred), relock on the held codes, every code within 3 LSB of its earlier value 20,000 words after the signal returns, each sticky bit cleared by writing 1 to it |
| outage_offset_above_h1 | the same, with an offset beyond the h1 and h2 levels on both data slicers, so the dead path decides every bit as 1 |
| outage_mission_lms_off | the same with mission LMS off: no code moves at all |
| bringup_without_link_events | an ordinary bring-up with noise and 50,000 words of mission mode: no link event, no unlocked word, loops never frozen |
| restart_from_reset, restart_from_calibration, restart_from_sweep, restart_from_eye_search, restart_from_final, restart_from_lock_wait, restart_from_mission | a restart written in each working state: the reset state on the next word, offset calibration again, mission mode within 200,000 words |
| restart_into_calibration_failure | a restart from mission mode with one slicer 50 mV beyond its trim range: failed on calibration, that slicer named, gain, h1 and h2 at 0 |
| manual_in_sweep | manual mode entered during the sweep: the sequencer idle and every port on its manual code; leaving it runs the bring-up to mission mode |
| mission_lms_off_and_on | with mission LMS off, six codes of extra threshold on both error slicers move no code and no level in 20,000 words; with it on, dLev1 falls and dLev0 rises by 4 to 8 codes |
| reset_timeout, calibration_timeout, eye_timeout | each time-out set below its state's length (1, 62 and 31 units of 16 words): failed, each with its own cause (2, 3 and 5) |
| reset_words_shorter, reset_words_longer | WINDOW[31:16] written 4 and 64 four words into the reset state: the reset state keeps its 17 words, mission mode |
| cal_words_shorter, cal_words_longer | CAL_WORDS written 128 and 512 900 words into offset calibration: the step in progress keeps 256 words and the 5 later steps take the new length, mission mode |
| sweep_words_shorter, sweep_words_longer | SWEEP_WORDS written 4,096 and 16,384 6,000 words into the sweep at code 0: that sweep keeps 12,288 words and the next takes the new length, mission mode |
| eye_words_shorter, eye_words_longer | EYE_WORDS written 128 and 384 600 words into the eye search at code 0: the step in progress keeps 256 words, the 3 later steps and the next search take the new length, mission mode |
| final_words_shorter, final_words_longer | FINAL_WORDS written 4,096 and 40,000 10,000 words into the final LMS: it keeps its 32,768 words, mission mode |
| lms_window_shorter, lms_window_longer | WINDOW[7:0] written 32 and 128 about 40 words into a window of the level loops in mission mode: that window keeps 64 words on the error thresholds and the next two take the new length |
| signal_window_short_at_20, signal_window_short_at_40 | SIGNAL_WINDOW written 16 twenty and forty words into a 64-word window on a locked link: no `signal_lost`, no freeze and lock kept over 70,000 words |
| counts_cleared_in_mission | COMMAND[1] written in mission mode: no `pslverr`, WORD_COUNT cleared, mission mode and lock on every word of the next 1,000, gain and h1 within 1 code, CONTROL unchanged |
| restart_in_eye_search | a restart 100 words into the eye search, with CAL_WORDS 64 so that the next sweep starts within the search's old span: the reset state on the next word, at least 8 level changes of the error thresholds in that sweep's first 800 words, mission mode |
| apb_unmapped_address | reads and writes of unmapped and misaligned addresses complete with `pslverr`, and a mapped read without it; CONTROL keeps its value |
| apb_read_only_write | writes to STATUS, CODES, REFS, ERROR_COUNT, TRIMS and UNLOCKED_WORDS complete without `pslverr` and change nothing |

`tests/test_logic_bench_checks.py` applies six deliberate slips from `tests/bench_checks/` to copies of the logic and the model core and runs the logic bench on each. A sequencer that ignores a restart misses every `restart_from_*` case but the one from the reset state, `restart_into_calibration_failure` and `restart_in_eye_search`. Calibration and eye-search time-outs that report each other's cause miss `calibration_timeout` and `eye_timeout`. A model core that packs each error decision one stream position late against its data decision fails offset calibration, because each error bit then comes from the other half's slicer, and 42 of the 47 cases miss. A loss-of-signal window and a sweep that end on the live SIGNAL_WINDOW and SWEEP_WORDS, with the threshold taken from the live window, miss both `signal_window_short_*` and both `sweep_words_*` cases. Commands decoded with CONTROL, with restart and clear in CONTROL[3] and CONTROL[4], miss `counts_cleared_in_mission` and every case that writes a restart. An eye search that runs to its own end after a restart misses `restart_in_eye_search`. On the logic of commit 2132f32 all 16 cases from `reset_words_shorter` to `restart_in_eye_search` miss, also when its restart and clear are written to CONTROL as 0xD and 0x10.

`tb/reset_test.sv` runs in Icarus (`iverilog -g2012`) and counts the outputs of `rx_logic` that hold an unknown bit during or after reset.

### Flow

`flow/flow.py` takes `rtl/` through the stock OpenROAD-flow-scripts flow on the ASAP7 LVT library, with synthesis on the slow library and repair at the slow and fast corners (`flow/config.mk`, `flow/constraints.sdc`). It then times the routed database at each corner in its own OpenROAD session, on parasitics that OpenRCX extracts with the platform's rules and that are read back as SPEF. It prints each corner's setup and hold slack and the worse of the two, the detailed router's violation count, which it checks against the router's log, the cells placed and the CPU seconds of the flow and every tool it started (`flow_cpu_s`). The layout's rows (`logic_setup_slack`, `logic_hold_slack`, `logic_route_violations`) are judged on this routed layout, the `flow` bench.

With `--stop cts` or `--stop grt` the same flow, with the same configuration and constraints, ends after clock-tree synthesis or after global routing. Each corner is then timed on the database of that stage, on the parasitics that the flow itself estimates there (from the placement, or from the global routes), and no violation count is printed. The `flow_early` bench stops after clock-tree synthesis and carries the project row `logic_early_setup_slack` (at least 0 ns), which the layout fault is judged on (Faults, below).

The constraints carry a 5 % derate both ways. The words `data` and `err` are constrained from the falling edge of wclk by the delays that `deserializer_tb` measures (79.9 ps at ff to 165.1 ps at ss with doubled wire loads). Because `pready` and `pslverr` follow `psel` within the APB access phase, the register port's inputs and outputs take 30 % of the period each. The codes (`boost`, `gain`, `h1`, `h2`, `ref_data_*`, `ref_error_*`) drive DACs that take them without a clock, so the paths to them are false paths. The error thresholds change every 64 words in mission mode as well as in training, and every count leaves out the words after each change (WINDOW[15:8]), which covers the settling of the threshold DACs. The status pins (`locked`, `failed`, `state`) are false paths too, so a reader outside the slice must synchronise them, and firmware reads the same bits in STATUS. `rst_n` is released through the two-flop synchroniser and is not timed from the pin.

Every cell is placed with a free site on each side (`CELL_PAD_IN_SITES_GLOBAL_PLACEMENT` and `CELL_PAD_IN_SITES_DETAIL_PLACEMENT`). Without the gap, the router's pin access on rows of abutting cells took 220 CPU seconds at global routing and 205 again at detailed routing, against 18 to 22 with it. The placement density is 0.45 (the platform's is 0.60), which left fewer violations after the router's first pass (2,606 against 3,049) and shortened its later passes. A density of 0.75 gave 9 % less wire than 0.45 but took 3,125 CPU seconds in all.

| figure | routed, slow corner | routed, fast corner | after clock-tree synthesis, slow | after clock-tree synthesis, fast |
|---|---|---|---|---|
| setup slack (ns) | 0.542 | 0.878 | 0.526 | 0.878 |
| hold slack (ns) | 0.045 | 0.023 | 0.044 | 0.023 |
| detailed-route violations | 0 | | | |
| cells placed | 7,589 | | 7,589 | |
| CPU seconds on one core | 2,099 | | 234 | |

(The `flow` and `flow_early` benches in the sign-off run of commit a98355e on a clean clone, routed layout and the layout after clock-tree synthesis.) The lean logic placed 7,589 cells where the logic of commit 2132f32 placed 12,428, and its slowest path at the slow corner now leaves 0.54 ns, because `signal_detect` counts 8 samples a word in place of 32 (Logic, above). The flow still repairs setup to a 30 ps margin (`SETUP_SLACK_MARGIN`).

The routed flow's CPU time is mostly detailed routing: 1,702 of the 2,099 CPU seconds in that run, its first pass about half of it. Detailed routing on 4 threads gave the same layout but doubled its CPU time. Neither 20 to 55 % utilisation, untimed placement nor ABC's area script shortened it. Routing on metal 2 to 5 only made the first pass slower (1,028 CPU seconds against 846), and lighter setup repair (5 % of the failing endpoints, no last gasp) saved nothing, because the repair after global routing takes under 20 CPU seconds. The CPU seconds of each stage on the logic of commit 2132f32 (12,410 to 12,428 cells), each from a single routed run with other work on the machine (runs of the same code have differed by up to 25 %), and on the lean logic in the sign-off run above:

| stage | density 0.60, no gap | density 0.60, gap | density 0.45, gap | lean logic, density 0.45, gap |
|---|---|---|---|---|
| synthesis | 44 | 46 | 44 | 36 |
| floorplan and placement | 173 | 165 | 212 | 160 |
| clock-tree synthesis | 43 | 47 | 52 | 33 |
| global routing with its pin access and repair | 310 | 95 | 109 | 70 |
| detailed routing with its pin access | 2,740 | 2,784 | 2,422 | 1,702 |
| fill and final report | 97 | 82 | 89 | 52 |
| whole flow (getrusage) | 3,463 | 3,272 | 2,984 | 2,099 |

The routed logic, metal 2 to 7 and the cell outlines (drawn by `flow/layout_png.py`, as `make flow` does, from a routed run of `flow/flow.py` on the tree of commit a98355e, which gave the same slacks and cell count as its sign-off run):

![routed logic](doc/logic_layout.png)

## Model

The receiver model is written in C++17 in `model/` and built by `make model` into `build/model/`. Its core reads a characterisation file and a channel pulse. For each CTLE and VGA code it multiplies the pulse's spectrum by the two sampled responses and transforms back, which gives the pulse at the summer output with the taps idle. The responses are interpolated in magnitude and unwrapped phase, rolled off over the top fifth of the characterised grid and taken as zero above it.

The receiver then runs bit by bit. Each half samples at the bench's clock phase plus its own characterised clock delay, the odd half one UI after the even half. The summer takes the linear level of the transmitted bits through the path's DC transfer at the gain code in force, subtracts the h1 feedback of the other half's last decision and the h2 feedback of its own, each taken from the tap DAC's measured level at its code, and four slicers compare the result with their thresholds. A slicer decides 1 when the summer output is above its ref code times `ref_step` plus its characterised offset. The decisions are packed into 32-bit `data` and `err` words with bit 0 the earliest and the even bits from the even half, and the words reach the Verilated `rx_logic` after the characterised `latency_bits`, as whole words between the end of a word and the wclk edge that takes it (one word for 33 to 64 bits, under Characterisation).

| convention | value |
|---|---|
| pulse | pad differential voltage for one bit of the driver's one level from an idle 0 V, from that bit's driver edge |
| bit stream | sum of s(n) p(t - n UI) with s(n) = +1 or -1, and 0 before the first bit |
| clock phase | time of a `ckp` rising edge after the start of a driver bit, modulo 2 UI (`clock_delay_ps` in the codes file) |
| h1, h2 | a positive code subtracts its level times the previous decision (+1 or -1) |

Each half decides the bit whose pulse peak, taken from the pulse at boost 0 and gain 63, lies within half a UI of its sampling instant. A phase scan holds the bits of its middle phase for up to one UI each way (`hesvar_eye --scan-ps`, or `--hold-phase-ps` for one phase), so that the scanned eye stays on one bit. The phase search does not hold bits, because it scores each phase on the bits that the receiver decides when it runs there, which is how training, GetWave and the lane then run it. At tt the trained phase lies 15 ps inside the edge of its window, and the held bit's eye falls on past that edge (67 mV at -16 ps against 145 mV at the trained phase, on the characterisation of a tt lane bench run of the schematics), so no held bit beyond it would score higher.

The noise-free eye is the least data-1 sample less the greatest data-0 sample at the summer output in the worse half, with the decisions fed back through the taps. It is the eye that is compared with the transistor lane. The statistical eye is an estimate. It takes the characterised `noise_rms` as Gaussian noise at the summer output and an assumed 0.3 ps rms clock jitter, converted to voltage by the slope of the signal at each sample, over four periods of PRBS7 with correct decisions, and finds the levels at which a data-1 sample falls below (or a data-0 sample rises above) them at an error rate of 1e-12.

| file | does |
|---|---|
| `build/model/hesvar_train` | runs the Verilated `rx_logic` on the model from reset, one word a clock, with its codes fed back, and prints `lms_words`, the trained codes, the clock phase and the eyes |
| `build/model/hesvar_eye` | the noise-free eye for a bit file, codes and clock phase, the statistical eye with `--stat`, the eye on another phase's bits with `--hold-phase-ps`, and a scan of up to one UI each way on held bits with `--scan-ps` |
| `build/model/hesvar_rx.so` | the IBIS-AMI model, with `model/hesvar_rx.ami` and `model/hesvar_rx.ibs` |

`lms_words` is the first word after which the CTLE code equals its final value and every other code's 2,048-word moving average stays within 2 LSB of its final moving average, on a 250,000-word run. A run that ends outside mission mode counts as never converged, because frozen codes would otherwise look settled.

`AMI_Init` integrates the host's channel impulse over one UI, scales it by `tx_level_mv` and builds the model on that pulse. With `adapt` set it trains the logic on the model for `train_words` words and keeps that logic, with its codes, for GetWave; otherwise it uses the fixed codes. It returns the impulse through the CTLE and VGA (the DFE acts on decisions and is not in the impulse) and reports the noise-free eye and the statistical estimate in its output parameters and message. The status is `converged` where training ends in mission mode with the PRBS7 checker locked and no failure, and `not_converged` where it does not, in which case the message names the sequencer's state and the failure cause in STATUS[10:8]. With `adapt` clear the status is `fixed`. `lms_words` is given only in mission mode.

`AMI_GetWave` goes on from the logic that Init trained. The codes at its first sample are Init's, and in mission mode the loops keep running under mission LMS. It filters the waveform through the front end at the codes in force, samples it at each half's instant, subtracts the taps, slices, and clocks the logic once a word through the deserialiser's latency. The words that were still inside that latency when training stopped reach the logic first, so the logic sees the model's own stream up to the host's first word. The PRBS7 checker then sees the host's pattern as a break, reseeds once and relocks, which sets `lock_lost` in LINK. A decision's feedback appears in the output from the sample after its instant, so that a host which interpolates at the instant reads the value that the slicers compared. GetWave's status is `converged` while the logic is in mission mode and has not failed, and the lock is reported on its own because the host's pattern need not be PRBS7. Its `lms_words` counts from reset, Init's training included. Each handle has its own `VerilatedContext` and logic, and a registry of live handles makes a second `AMI_Close` of a handle harmless.

`Ignore_Bits` is 64. With the codes already trained, only the start of GetWave settles. Both DFE decisions start at -1, which costs two bits, and the front end's history starts from zero. The second matters only for a waveform that does not start from an idle line, and it lasts as long as the front end's response, which the model cuts at 1e-8 of its energy: at most 30 UI at any code of the synthetic characterisation in `tests/cases/model/`, and 29.5 UI at the codes trained there on the reference channel. 64 bits cover both about twice over. Init's message warns where the front end's response at the trained codes is longer than 62 UI. The channel's flight time is not part of `Ignore_Bits`.

| parameter | kind | range | default |
|---|---|---|---|
| `corner` | In, Corner format (typ tt, slow ss, fast ff) | tt, ss, ff | tt |
| `char_file` | In | a path, whose corner must match `corner` | `hesvar_<corner>.char` beside the shared object |
| `adapt` | In | True, False | True |
| `ctle_code`, `gain_code` | In | 0 to 7, 0 to 63 | 5, 48 |
| `h1_code`, `h2_code` | In | -31 to 31 | 12, 0 |
| `ref_data_even`, `ref_data_odd`, `ref_error_even`, `ref_error_odd` | InOut | -128 to 127 | 0, 0, 40, 40 |
| `auto_phase`, `clock_phase_ps` | In; InOut | True, False; 0 to 142.86 | True, 66 |
| `tx_level_mv` | In | 1 to 2000 | 400 |
| `train_words`, `seed` | In | 1,000 to 1,000,000; positive | 250,000, 1 |
| `status` | Out | converged, not_converged, fixed, error | |
| `lms_words` | Out | words from reset to convergence, Init's training included, given only in mission mode | |
| `state`, `locked`, `failed` | Out | sequencer state (7 mission, 8 failed), PRBS7 lock, failure | |
| `words` | Out | words decided in GetWave | |
| `boost`, `gain`, `h1`, `h2`, `eye_height_mv`, `stat_eye_estimate_mv` | Out | | |
| `Ignore_Bits` | Info (reserved) | 64 | |

A garbled, out-of-range or repeated parameter makes `AMI_Init` return 0 with a message that names it, and GetWave then leaves the waveform unchanged. A missing parameter takes its default and is named in the message.

`tests/test_model_core.py` checks the core against known answers on `tests/cases/model/flat.*`, where every response is exactly 1 and the pulse is straight lines between known cursors, and on small tap and transfer tables. `tests/test_ami.py` loads the shared object through pyibis-ami on the reference channel (its impulse from `channel/hesvar_channel.s4p` with scikit-rf), checks the equalised impulse against the characterised responses at DC and 7 GHz, trains Init to mission mode on the reference channel (160,000 words) and checks that 4,096 bits of GetWave start from Init's codes, give every bit sent its sign from `Ignore_Bits` after the flight time on, show Init's eye within 10 % and relock, trains on a channel 1.6 times as long, and stops training in the sweep and after a final-LMS time-out to check the status and the message, and feeds garbled, missing and out-of-range parameters. On the longer channel the synthetic characterisation trains to mission mode with boost 7, gain 15, h1 20 and h2 6 and a noise-free eye of 108.0 mV (model).

### Board teams' kit

`make ami` builds the kit into `build/ami`: the shared object with its `.ami` and `.ibs` files, a characterisation of the schematics at tt, ss and ff (`hesvar_<corner>.char`, 206 to 248 CPU seconds of ngspice a corner), the reference channel's Touchstone file and its impulse response at 32 samples a UI (written by `kit/channel_example.py`), and `run_example.py`, which finds the model through the IBIS file in pyibis-ami, trains Init on a channel and runs 4,096 bits of PRBS7 through GetWave. `doc/ami_guide.rst` is the user's guide. On the reference channel the example reached mission mode at every corner and decided every checked bit right:

| corner | boost, gain, h1, h2 | noise-free eye (mV) | bits checked, errors |
|---|---|---|---|
| tt | 5, 21, 7, -1 | 144.5 | 3,998, 0 |
| ss | 4, 29, 13, 0 | 147.6 | 3,998, 0 |
| ff | 6, 31, 6, 0 | 124.8 | 3,998, 0 |

(`make ami` and `run_example.py --corner` on the tree of commit 9f8953b, whose circuits are those of the sign-off run above, model on the schematics' characterisation, about 2 CPU seconds a run.) The example's impulse has ideal driver edges into the IBIS file's termination and C_comp, where the `model` bench's pulse has 20 ps edges into the simulated input, so its codes differ from the table above. The IBIS file carries the ss and ff corners in its min and max columns, except `C_comp`, whose columns go by value, with each corner's value under `[C Comp Corner]`.

`tests/test_ami_kit.py` builds the kit with its own rules into a temporary folder, with the synthetic characterisation of `tests/cases/model` at every corner in place of ngspice (`make -f kit/Makefile KIT=<folder> CHARACTERISATION=synthetic`), so CI needs only `make all` for it. It reads the IBIS file as pyibis-ami does, holds the packaged `.ami` to the model's own parameter table and every name that Init and GetWave return to a declared parameter, checks the channel generator on a through line with a known pole, and runs the example in its own process on the reference channel, at every corner, on half and 1.6 times the length, and with missing, garbled and out-of-range files and parameters.

### Characterisation

The `model` and `lane` benches characterise every block at their own corner before the logic is trained. `benches/characterise.py` simulates the schematic blocks in ngspice through the sign-off header and netlist, and writes the characterisation file and the channel pulse into the bench's run folder. Nothing is shared between benches or corners.

| record | measured by |
|---|---|
| ctle B | AC from the pad differential voltage to the CTLE output at each boost code, with the termination in front and the VGA at gain code 32 as its load |
| vga G | AC from the CTLE output to the even summer output at each gain code, with both summers and both tap DACs in place and the taps at code 0; the slicers' load is taken from one run with both DFE halves in place, as the ratio of the summer's response with and without them |
| tap_step, tap_level | DC at the summer output at every tap code with every previous decision at +1; a positive code must subtract |
| dc_sweep, dc_transfer | DC sweep of the pad differential voltage to the summer output at every gain code, taps idle, which carries the path's compression into the model |
| slicer_offset, ref_step, clock_delay | a transient of the four slicers on the clock buffer, each with its own ref_dac at code 0, which searches each slicer's offset and its sampling instant after the bench clock edge; then a second transient that searches each threshold at ref codes of ±40, held from the operating point |
| compression_1db | the summer output amplitude at which the odd part of the DC transfer falls 1 dB below its small-signal line, lowest over gain codes 7 to 63 in steps of 8, and again at the trained gain code |
| noise_rms | `.noise` at the summer output from 1 MHz to 100 GHz at boost 7 and gain 63 |
| pulse | the channel's Touchstone file in scikit-rf, driven by ±0.4 V a side behind 50 ohm with 20 ps edges and a 200 fF pad, into the receiver's input impedance from the same AC run |
| latency_bits | a transient of the deserialiser on the clock buffer's dck0 and dck180, fed by the four slicers on ck0 and ck180, each with its ref_dac at code 0, from a reset released midway between two clock0 edges to its first word. The record is the time from the ck0 edge that launches bit 0 of that word to the rising edge of wclk that takes it, rounded up to whole bits. The word must hold exactly one run of the bits that the slicers launched, bit 0 from ck0, and every slicer must have decided its bit as driven |

The slicer searches run in transients, so that each ref_dac sees its slicer's kickback in continuous operation as it does in the lane. The thresholds have a run of their own because a ref_dac settles from a 40-code step with a time constant of about 1 ns, which one run would have to wait out for some 50 clock cycles (`doc/failures.rst`). The sampling instant is the time after the bench clock edge at which a step from 50 mV below the offset to 50 mV above it stops changing the decision. `tests/test_characterise.py` checks each measurement on small decks and signals with known answers in `tests/cases/characterise/` (an RC with a known pole, ideal blocks with a known offset, ref step and clock delays). Synthetic latency waves with a known launch and read at 46.2 to 78.7 UI are read to within 0.02 UI, and a flipped, swapped or shifted word, a word that starts on a ck180 bit, a slicer decision against its input, no wclk edge after reset, a release near a clock0 edge and a missing, garbled or non-finite column each fail.

Each slicer's input in the latency run comes from a B-source about the summers' common mode, with PRBS7 bits at ±50 mV (the error slicers get the same sequence shifted by 64 bits). Each bit changes on the other half's clock edge, so it is settled 61 ps before and after its own slicer's edge. The outputs carry the lane's long-net loads and 1 fF on `data` and `wclk`. The reset is released 110 ps after the eighth rising edge of `ckp`, late enough that the first word holds no bit launched before the clocks run evenly, and a release closer than 0.3 UI to a clock0 edge fails the characterisation. As in the lane, ngspice finds no operating point with the deserialiser's clocks at mid rail, so the run starts from initial conditions with the clock buffer's inputs and the bias at their own operating point. It uses KLU with a 1 Tohm shunt on every node, without which KLU stops on a time step too small at the first clock edge, and a 4 ps maximum step, which moves the latency by less than 1 ps against a 1 ps step. The latency is rounded up because the logic cannot take a word before its edge. The characterisation measures from the slicers' own clock edge, while `deserializer_tb.sp` measures from the deserialiser's ck0 input, so its figures are 0.03 to 0.04 UI lower than the block bench's. The transient cost 78 to 93 CPU seconds a run in the sign-off run quoted under Documents, and the deserialiser takes about 80 % of it (the latency deck run with and without the deserialiser, outside the committed benches).

The model delays the words into the logic by the whole words between the end of a word and the wclk edge that takes it. From 33 to 64 bits that edge falls inside the next word, which the model rounds up to one word, so the 49 and 50 bits of the retimed deserialiser both give one word. The model already applies the codes set at one word's edge to the whole next word, and the logic's input register is part of the verilated logic, so neither adds to it.

`model_error_pct` is |model - lane| / lane × 100, with the model's noise-free eye on the lane's compared bits and codes at the lane's clock phase, sampled where the lane reads its own eye (each slicer clock's crossing of vdd/2 in the lane's record). The model carries the path's DC compression and the tap DAC's level at each code because both move the eye at ss: on a recorded ss lane, the main cursor at the data level was 9.5 % below its small-signal value, and h1 at code 16 subtracted 32.5 mV against 29.1 mV from a straight-line step. Without them the model read 19.2 % high there, and with them 12.0 % (an analysis outside the committed benches, on lane runs of the schematics recorded before the last circuit changes, recomputed on the model). The model applies h1 at once, and at the compared instant the tap has settled to within 0.5 % of its step at every corner (`dfe_loop`, under Margins), so the settling moves the compared eye by less than 0.5 mV, even with h1 at full scale. The slicers' loading is not carried. `model_error_at_instant_pct` compares the model with the lane at the characterised sampling instants, where both sample.

## Channel

The reference channel is a scikit-rf model of 35 cm of differential board stripline, made as two uncoupled 50 ohm lines in an FR4-class dielectric (Dk 3.9, loss tangent 0.019 at 7 GHz). Conductor loss follows Rdc + Rs·√f with its internal inductance, and dielectric loss a wideband Djordjevic–Sarkar model. The differential insertion loss is 14.0 dB at 7 GHz, about 40 % from the conductor and 60 % from the dielectric, and 0.24 dB at DC, with 2.33 ns of flight time. Its 1-UI pulse response peaks at 0.420 of the pulse amplitude, with a pre-cursor of 0.040 and post-cursors of 0.185, 0.081 and 0.045 (`channel/check_pulse.py`).

`channel/make_channel.py` (`make channel`) writes the Touchstone file for board teams (`hesvar_channel.s4p`, ports 1 inp, 2 inn, 3 outp, 4 outn, DC to 30 GHz), two ngspice models of the pair and the loss plot into `build/channel/`. The copies in `channel/` and `doc/channel_loss.png` are committed, the benches and checks read only those, and `tests/test_channel.py` holds them to the generator: the Touchstone file within 1e-5 of the network that the generator builds, and the fitted netlist's pulse within 3 % at its peak of an FFT of Sdd21. With the pinned packages the Touchstone file and the ladder are rebuilt bit for bit, while the committed fit, made in an earlier environment, differs from a fresh one in its fifth digit. The lane uses `channel/channel.sp`, in which each line is a vector fit of its S21 (scikit-rf, 11 poles) with the bulk delay of 2.265 ns taken out, built from linear controlled sources and followed by an ideal 50 ohm line for that delay. The line's own reflection, below -23 dB, is left out of the fit. `channel/channel_ladder.sp`, 150 lossless line segments a side with skin and dielectric lumps, is kept as a check on the fit. Against an FFT of Sdd21 (`channel/check_pulse.py`), the fit's pulse response agrees within 0.02 % at the peak and 0.06 % of the peak over 40 UI, and the ladder's within 0.09 % and 0.42 %. The channel is the project's own model, and no compliance with a standard is claimed.

![channel loss](doc/channel_loss.png)

## Building and checking

| command | does |
|---|---|
| `make setup` | installs the missing apt packages when run as root (g++, Verilator, Icarus Verilog and python3-venv, each only if it is not already on PATH) and makes the project's Python environment |
| `make` | the Python environment (the packages pinned in `requirements.txt` and `constraints.txt`) and the C++ model with the Verilated logic |
| `make channel` | the reference channel's Touchstone file, netlists and loss plot into `build/channel/`, to be copied into `channel/` and `doc/` by hand |
| `make lane` | characterises the blocks at tt, trains the logic on the model and runs the transistor lane with the trained codes, printing its results |
| `make eye` | the same, drawing the eye at the slicer input into `doc/eye_tt.png` |
| `make logic` | lint, synthesis smoke test, Icarus reset test and logic bench |
| `make flow` | the logic's ORFS flow into `build/flow/`, its routed timing at the slow and fast corners, and `doc/logic_layout.png` |
| `make ami` | the board teams' kit into `build/ami/`, characterising the schematics at tt, ss and ff |
| `make blocks` | the design decks at tt, ss and ff through `signoff sim`, into `build/blocks/` |
| `make crossed` | every design and sign-off deck through `signoff sim` at ss and 0 C, and at ff, 0.665 V and 100 C, into `build/crossed/` |
| `make margins` | through `signoff sim` with every wire load doubled: the lane at tt and ff, and the mismatch bench and the sign-off decks at tt, ss and ff, into `build/margins/` |
| `make phase-sweep` | the transistor lane at ss on the codes that the model bench trains at ss, with the clock phase moved from -35 to +35 ps in 5 ps steps, into `build/phase_sweep/`, with a summary of bit errors and eye heights |
| `make check` | the unit tests, then `signoff run` on every configuration in `signoff/` |

`make check` needs `signoff`, the project's sign-off command, which is installed on every machine and which the project does not write or wrap. Only a last line of `SIGNOFF PASS` is signed off. Every row that is not met yet, and every part of the specification that is not built yet, is listed with its reason in `signoff/pending`, which CI prints whole. The limits and corners are the specification's, copied unchanged into `signoff/hesvar.limits.toml`.

The tools used are ngspice 45 with the kit's OSDI BSIM-CMG models, Verilator 5, Icarus Verilog 13, Yosys with `read_slang`, g++ (C++17), Python 3 with scikit-rf, NumPy, SciPy, Matplotlib, pyibis-ami and pytest in a project environment (`.venv`), and GNU make.

## Benches

| bench | kind | prints |
|---|---|---|
| model | command (`benches/hesvar_bench.py model`), every block | the characterisation figures, `lms_words`, `model_eye_height_mv`, the trained codes, `clock_delay_ps`, `stat_eye_estimate_mv`, `trained_level_mv`, `compression_at_gain_mv`, `compression_margin_db`, `gain_end_margin_codes`, `cpu_seconds` |
| lane | command (`benches/hesvar_bench.py lane`), every block | as `model`, then the lane with the trained codes: `bit_errors`, `bits_compared`, `eye_height_mv` and each half's, `eye_centre_even_ps`, `eye_centre_odd_ps`, `eye_width_ps` and each half's, `des_setup_window_ps`, `des_hold_window_ps` and each net's, `energy_pj_per_bit`, `pad_mean_mv`, `model_eye_on_lane_bits_mv`, `model_error_pct`, and at each slicer's characterised sampling instant `eye_height_instant_mv` and each half's, `eye_centre_even_instant_ps`, `eye_centre_odd_instant_ps`, `instant_after_clock_edge_even_ps`, `instant_after_clock_edge_odd_ps`, `model_eye_at_sampling_instant_mv` and `model_error_at_instant_pct`, `err_mismatches`, `err_bits_compared`, `ref_drift_lsb` and each threshold's with its ripple part (`ref_drift_ripple_lsb`, `ref_drift_without_ripple_lsb`), `des_stream_setup_window_ps`, `des_stream_hold_window_ps`, `retime_setup_ps`, and the CPU seconds of each part: `characterise_cpu_seconds`, `training_cpu_seconds`, `levels_cpu_seconds`, `ngspice_cpu_seconds`, `measure_cpu_seconds`, `lane_cpu_seconds` and in all `cpu_seconds` |
| slicer_offset | command (`benches/slicer_offset.py`), trains at its corner as `model` does, then the pads, CTLE, VGA, bias, clock buffer and one DFE half with every transistor's threshold drawn, each die at its own gain code | `offset_max_mv` (not printed while a seed has no figure), `offset_max_measured_mv` (only then), `offset_mean_mv`, `offset_sigma_mv`, `offset_before_trim_sigma_mv`, `seeds`, `unmeasured_seeds`, `calibration_failures`, `unresolved_decisions`, `boost_code`, `gain_code`, `h1_code`, `h2_code`, `gain_code_min`, `gain_code_max`, `undrawn_path_gain`, `decisions_per_seed`, `sigma_vth_one_fin_mv`, `resolution_mv`, `ref_to_input_ratio`, `training_cpu_seconds`, `cpu_seconds` |
| dfe_loop | deck and `deck_measure.py`, both DFE halves on the clock buffer behind the termination, CTLE and VGA, at a gain code chosen at each corner, at the ripple trough | `gain_code`, `clk_to_q_ps`, `h1_settle_ps`, `h1_slack_ps`, `h1_margin_ps` |
| logic | command (`tb/logic_bench.sh`), no corners | `failures`, `cases`, `reset_unknown_outputs` |
| vga_ac | deck and `deck_measure.py`, VGA driven by the CTLE and loaded by both summers, every block on the bias block, every gain code, then the top code at a 50 mV input | `bw_min_ghz`, `gain_span_db`, `gain_top_db`, `top_compression_db`, `ctle_tail_vds_mv`, `vga_tail_vds_mv`, `summer_tail_vds_mv` and each tail's margin to its saturation voltage, `ctle_tail_sat_margin_mv`, `vga_tail_sat_margin_mv`, `summer_tail_sat_margin_mv` |
| return_loss | deck and `deck_measure.py`, front end at the pads | `rl_min_db`, `rl_7g_db` |
| ctle_headroom | deck and `deck_measure.py`, long run of ones at the ripple trough | `tail_vds_min_mv` |

The lane drives 800 mVppd into 100 ohm from 50 ohm per side with 20 ps edges and a 200 fF pad, through the channel and 100 nF coupling capacitors per side. The clocks come from 50 ohm per side at 400 mVppd open-circuit with 20 ps edges at the clock phase that the model chose, and both the driver and the clock source start at mid swing. The supply carries 30 mVpp of ripple at 100 MHz. 392 UI of PRBS7 are simulated with KLU and a 2 ps maximum step. The deserialiser's reset is released at the channel's flight time (33 UI), and whole words of `data[31:0]` are aligned with the bits sent and compared. Words are taken at the wclk edges from two words after the release (97 UI after the first bit) to the end of the run. The span is 295 UI, and nine edges fall in it at any phase of wclk once it reaches 288 UI (a run of 385 UI), which leaves 7 UI to spare. Bit 0 of a word is sent about 82 UI before the edge that takes it, so the first word taken starts at least 14 UI into the PRBS, and the deserialiser's latency may grow by as much before a word is lost. In the runs at tt and ss the edges fell 3.0 and 4.2 UI after the start of the span, which gives 10 words (320 bits). The `err[31:0]` words stay inside `rx_lane`, so the lane probes them there and decodes them at the same wclk edges as the data words. Each compared `err[i]` is paired, through the alignment of the data words, with the error slicer's own decision for the bit that `data[i]` holds, read against vdd/2 at that slicer's next clock edge, the last instant before it can change. `err_mismatches` counts the pairs that differ. Because the pairing follows the data words and not the err words' own best alignment, an err stream one position late shows as mismatches (72 of 352 at tt and 10 at ss on recorded lane waves shifted in a script outside the committed benches, where the error slicers decided 1 at 347 of 352 bits at ss). Each threshold is its ref_dac's differential output, sampled at each of its slicer's clock edges over the compared bits. `ref_drift_lsb` is the largest span of any of the four, in steps of its own ref_dac, which the separate operating point gives at the lane's code and one code away. `ref_drift_ripple_lsb` is the span of the part that a fit of the supply ripple and its second harmonic explains, and `ref_drift_without_ripple_lsb` the span of the rest. Eye height is the least data-1 sample less the greatest data-0 sample at the slicer input at each slicer's clock edge, in the worse half, and energy is the mean current from the supply and the reference over the compared bits, times the supply, over 14 Gb/s. The eye centre is the middle of the two offsets, one each side of the best eye height, where the eye height falls to half its best, swept one UI each way; a positive figure means that the eye centre lies later than the slicer's clock edge. The eye height and centre are read again at each slicer's characterised sampling instant, the bench clock edge (`ckp` rising for the even half, falling for the odd half) plus that half's `clock_delay`, which `lane.py` takes from the characterisation beside the codes (or `--char`) and writes into the facts file. A facts file without the instants, or an instant more than half a UI from its clock crossing, ends the measurement with an error. The mean pad voltage of a PRBS7 period is not zero even when nothing is held on the coupling capacitors, because a period has 64 ones and 63 zeros (about 2.8 mV at these levels).

ngspice finds no operating point for the whole lane: the AC-coupled clock buffer holds every slicer and the deserialiser at mid rail, and Newton ends in NaN. The lane therefore starts from initial conditions (`uic`). A separate operating point of every block except the slicers and the deserialiser, with the lane's codes, the driver at 0 V differential and the clock at mid swing, is solved in wrapper subcircuits that carry the lane's instance names, and every node of it starts at its level, except the clock buffer's, of which only the inputs do. The kit's devices also carry internal drain and thermal nodes, which `.ic` cannot set and which start at 0 V, and the charge that they took on the first step threw the ref_dacs' weak-inversion nodes far off: the error threshold at code -41 read -175 mV at 2.4 ns and came within a quarter LSB of its -95.1 mV only after 10 ns (tt, without ripple, on those blocks alone, in a deck outside the committed benches). Every started node except the clock buffer's and the summers' is therefore held at its level through 1 S for the first 0.1 ns and let go linearly by 0.2 ns, more than 2 ns before the first bit reaches the pads. Holding the summers as well stopped ngspice on a time step too small.

The mismatch bench first characterises the blocks and trains the logic on the model at its own corner, with the functions of the `model` bench, in the folder `training/` of its run, and it holds the trained boost, gain and tap codes. Each of 30 fixed seeds draws the threshold of every transistor in the termination, CTLE, VGA and its DAC, bias, both tap DACs, the even summer, both ref_dacs, the data and error slicers and the clock buffer, with a sigma of 20 mV for one fin over the square root of the fins. Every decision is one transient of one clock edge from an operating point that follows the last one. At an operating point the AC-coupled buffer sits at its trip point, so its inputs are held where the low half of the clock puts them and released within the first 3 ps of the run. The slicers are clocked by the clock buffer from the lane's clock source, with the lane's route loads on the buffer's four outputs, and the output latches start at mid rail. A decision is the sign of the strongarm's output difference at the end of the run, which stops once the watched slicers have resolved or as ck0 falls through 90 % of vdd, and `unresolved_decisions` counts the second kind. A run whose strongarm output difference has not reached 30 mV by then has not decided, and the searches leave it out (at 100 mV, 7 seeds at ss had no figure, and at 30 mV 2 do). The bench does not run each search code by code. Between each ref_dac and its slicer an ideal source, split over both sides and at 0 V in the product, moves the threshold in steps finer than a code. Each run also records the strongarm's output difference in time, which is linear in the slicer's input until regeneration bends it, so two runs give the flip as the zero of the line through their differences at the last instant at which both are within 100 mV. Runs are placed past each estimate until the codes that `offset_cal`'s search visits are settled: a code is decided by runs on its side of the flip, or by an estimate that lies more than two tenths of its pair's span away, and otherwise by a run at that code. A ref_dac output within four steps of a flip comes from an operating point at that code. `offset_cal`'s search then runs with the path muted (gain and taps at 0). Each die then runs at its own gain code, where its training would settle. The gain loop holds the data level at 40 steps of the die's own error ref_dac, whose step follows the bias current, so the die takes the code, walked from the trained one, at which its small-signal gain from the pads to the summer over its mean step from code -40 to +40 comes nearest the undrawn die's at the trained code. With that gain and the trained taps the error slicer is centred on the path, and the data threshold is moved from its trim by the error slicer's move from its own trim, which is where the level loops settle. The offset is the summer output at which the data slicer then flips, less the path's centre, taken between two runs at the pads that straddle it within 0.2 mV, so that `resolution_mv` is at most 0.1 mV. A run that moves the pads for the data slicer leaves the error slicer off the centre, which its reading takes back through the ref pair's ratio to the input pair with a 5 % allowance. The previous decisions are held at +1, and the centre is the mean of the summer outputs with them at +1 and at -1, because the tap pairs switch fully. The model's trained thresholds and clock phase are not used. A seed that cannot be measured (its gain below 0.02 at its own code, or a search or simulation that fails) is listed with its reason in `slicer_offset_seeds.txt` of the run and counted in `seeds` and `unmeasured_seeds`, and the corner goes on. `offset_max_mv` is then not printed, so the row fails, and `offset_max_measured_mv` gives the worst of the other seeds. The runs carry no kickback history on the ref_dacs: three clock cycles before the deciding edge moved the worst seed's offset by +0.4 mV at tt and +1.1 mV at ss (runs on the circuits of commit dbf82dc, outside the committed benches).

`dfe_loop` drives the pads from an ideal differential source of 50 ohm a side whose common mode the termination sets, through the termination, the CTLE at its lowest boost and the VGA, into both DFE halves. The gain and tap codes are ideal logic levels at the supply. The deck chooses the gain code at each corner: the lowest code, in steps of 4, whose operating point with the taps off puts 80 mV on both summers at the first level (-0.8 V, the lane driver's full swing), or else the top code. The first run must then show every launching slicer deciding with the pattern, the falling ones at least 20 mV below zero against full-scale h1, or it is repeated 4 codes higher. It also measures the delay from the driver to the summers, so that later runs place each summer step half a bit before its launching edge. The code used is printed as `gain_code`.

A 2 ps step against 1 ps moved the lane's eye height by 0.5 mV at tt and 1.1 mV at ff, the eye centre by 0.1 ps and the energy by 0.0002 pJ/bit, and changed no decision (lane at tt and ff, schematic, hand-chosen codes). The vector-fitted channel in place of the ladder saved about a quarter of the lane's CPU time, the 2 ps step about a third and KLU 8 %.

Larger steps were run on the decks that the lane bench wrote at tt and ss with its trained codes, 450 UI each, and measured as the bench measures them. They saved CPU time and changed no decision, but they moved the threshold drift and the deserialiser's worst setup window, so the step stays at 2 ps. At tt the drift grew by 0.08 LSB at 3 ps and by 0.17 LSB at 4 ps, against a row of 0.25 LSB.

| figure | tt, 2 ps | tt, 3 ps | tt, 4 ps | ss, 2 ps | ss, 3 ps |
|---|---|---|---|---|---|
| ngspice CPU seconds | 1,168 | 936 | 787 | 1,126 | 930 |
| `eye_height_mv` | 131.78 | 131.53 | 131.38 | 106.15 | 106.18 |
| `eye_centre_even_ps`, `eye_centre_odd_ps` | 7.09, 7.06 | 7.03, 7.03 | 7.00, 6.97 | 15.73, 15.56 | 15.66, 15.49 |
| `energy_pj_per_bit` | 0.3795 | 0.3816 | 0.3825 | 0.3476 | 0.3481 |
| `ref_drift_lsb` | 0.324 | 0.401 | 0.492 | 0.360 | 0.384 |
| `des_setup_window_ps` | 51.5 | 51.3 | 72.4 | 63.7 | 43.0 |
| `bit_errors`, `err_mismatches` | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| `model_error_pct` | 4.32 | 4.68 | 4.98 | 8.28 | 8.59 |

A 1 ps step over the first 360 UI at tt (nine words), against the 2 ps run read over the same words, gave `ref_drift_lsb` 0.310 against 0.320, an eye height of 131.92 against 131.78 mV and 0.3792 against 0.3803 pJ/bit, so the drift row's figure is not an artefact of the 2 ps step. `des_setup_window_ps` read 62.0 against 51.5 ps. The worst setup window moves by 10 to 20 ps with the step (74.7 ps at 3 ps and 72.4 ps at 4 ps over the same words), so it should be read as good to about 10 ps.

The three sign-off decks write their waves with `wrdata`, and `benches/deck_measure.py` turns them into figures after each run. Return loss is taken from the pad voltage under the 100 ohm differential source, Gamma = 2 Vpad/Vsource - 1, over 10 MHz to 7 GHz. The CTLE headroom is the lower of the two tail nodes' minima from 0.2 ns to the end of a long run of ones at the lane's DC pad level (0.39 V at tt) and the ripple trough. The VGA span starts at the top code and goes down to the first code whose gain is 12 dB or more below it, and `bw_min_ghz` is the least -3 dB bandwidth over those codes. A missing or garbled wave file, a sweep that does not cover its band, a missing gain code or a code in the span without a -3 dB point ends the script with an error, so the row fails instead of losing a figure. Known-answer decks in `tests/cases/signoff_decks/` run the decks' own control blocks: 25 ohm a side gives 9.54 dB, 50 ohm with 200 fF a side 13.36 dB at 7 GHz, two tail minima of 120 and 150 mV give 120 mV in either order, and two span codes with 30 and 35 GHz poles give 29.93 GHz in either order.

The blocks' own design benches (`slicer_tb.sp`, `ref_dac_tb.sp`, `clock_buffer_tb.sp`, `deserializer_tb.sp`, `vga_split.sp`, `junction_tb.sp`) are not part of sign-off. They name no model file and set no corner of their own. Each is listed as a bench in `signoff/hesvar.toml` that no row reads, so `signoff run` leaves it out, and `signoff sim signoff/hesvar.toml DECK --corner tt,ss,ff [--at wire_scale=2] [--at temp=0] [--at vdd=0.65] --out DIR` runs it with the corner's models and parameters and the cells from `circuits/` (`make blocks`). Each decision is retimed on its own half's buffered clock one 7 GHz cycle after its slicer's clock edge, because an error slicer close to its threshold resolves late, and the data pass the same latch so that `data[i]` and `err[i]` belong to one bit. The latch is open while that clock is low and feeds the first shift stage, which is open in the other phase, so it takes the place of both a retiming flop and the stream's input inverter, and the retiming adds 2 UI to the latency. `deserializer_tb.sp` drives three copies of the deserialiser from slicer-sized stream drivers, the prbs streams changing 15 ps after their clock source edge, like the fastest slicer decision, and the toggle streams 120 ps after it, like an error slicer close to its threshold at ss. It releases each copy's reset at a different phase of ck0 (15, 35 and 105 ps after a source edge). A probe of two retiming latches on a copy of the clock drivers moves one decision 1.5 ps a cycle across the clock edge and gives the latch's setup and hold time, and `benches/deserializer_check.py` requires every word right, one latency within 48 to 50 UI in all three copies, and setup and hold windows of at least zero after the latch's own setup and hold times are subtracted. A non-finite sample in its input fails it. At ss the copies leave reset on different clock edges; at tt and ff all three leave on the same edge, so the synchroniser's case is exercised at ss only. Each copy checks two words. `benches/deserializer_delay.py` gives the least and greatest delay from the falling edge of wclk to any data or err output, which the logic's flow will take as its input delays.

## Faults

| fault | slip | caught by |
|---|---|---|
| `replica_resistor_unit` | the termination replica's 7.5 kohm written as 7.5 ohm | `ctle_tail_headroom`: the least CTLE tail voltage falls to 49.8 to 64.7 mV against 100 (schematic) |
| `summer_load_cap_unit` | the summer outputs' 1.6 fF wire load written in picofarads | `model_eye_height_ss`: the model's eye at ss falls from 146.2 to -103.7 mV (model, schematic characterisation) |
| `h1_update_sign` | the sign of the h1 update in `lms` reversed | `logic_bench`: 33 of 47 cases fail, the normal bring-up on its lock time-out |
| `word_delay_half_period` | the deserialiser's delays moved to the rising edge of wclk by adding half a period while `-clock_fall` is kept | `logic_early_setup_slack`: -0.101 ns against at least 0, where the clean copy gives 0.526 ns (layout after clock-tree synthesis) |

Each is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, and every sign-off run carries all four. The figures are from the sign-off run of commit a98355e (the clean figures from its own benches). The layout fault is judged after clock-tree synthesis, on the `flow_early` bench (245 CPU seconds patched, 234 clean), because a second routed flow does not fit in the sign-off run's budget, while the clean layout is judged routed (Flow, above). Repair cannot mend a path from a port to a flop, so the slip shows at every stage: on the logic of commit 2132f32, stopped after global routing (density 0.60, no gap), the patched copy gave -0.099 ns at the fast corner where the clean one gave 0.031 ns at the slow corner (`flow/flow.py --stop grt` on a patched copy of the working tree above that commit, with other work on the machine). Dropping `-clock_fall` instead would not be caught: the delays would then count from the rising edge, half a period earlier, which adds setup slack, and the flow's hold repair reads the same constraints.

## Documents

`doc/datasheet.rst` is the slice's datasheet: function, pins, registers, operating conditions, operation, every result at every corner with its source and run, and the VGA's derivation. `doc/ami_guide.rst` is the board teams' guide to the AMI kit. `doc/design_review.rst` keeps the findings of the plan's, the first lane's and the trained slice's reviews with their fixes and coverage, and `doc/failures.rst` the design failures met on the way.

CI runs `.ci/run`, which installs what it uses, calls `make setup` and `make check`, and prints `signoff/pending` whole and the CPU time of the run (bash's `times`, the kernel's getrusage account of the run and everything it started). The clean-clone run of commit a98355e on 8 cores, with an empty `HOME` and one other single-core job on the machine for its first 15 minutes, ended in SIGNOFF OPEN (exit 0) after 3,362 s (56 minutes) and 14,299 CPU seconds (14,052 user and 247 system), with all four faults caught. That is over the 13,000 CPU seconds that a whole run is held to, and on a 2-core machine it would take about 120 minutes, at CI's stop. The mismatch bench is the part furthest over its share, and the pending list says so (`cpu_budget`).

A second clean-clone run, of commit 778c3ee (the same code with a shared deck block in the mismatch bench and a configuration comment), with nothing else on the machine, ended in SIGNOFF OPEN (exit 0) with the same rows after 3,105 s and 13,003 CPU seconds (12,778 user and 225 system): lanes 5,302, `slicer_offset` 2,840, `model` 856, routed flow 1,935 and `flow_early` 208, the rest 1,862 with the faults. That is 3 CPU seconds over the 13,000, and runs of the same code differ by about 10 %, so the budget has no margin yet.

A clean-clone run of commit d858078, the same code with changed documents, with nothing else on the machine, ended in SIGNOFF OPEN (exit 0) with the same two open rows and all four faults caught after 2,279 s and 9,358 CPU seconds (9,170 user and 188 system): lanes 3,663, `slicer_offset` 2,107, `model` 649, routed flow 1,414 (25 minutes of its 100-minute limit) and `flow_early` 175, the rest 1,350 with the faults. Every part took 16 to 31 % less than in the run of commit 778c3ee, so the fall comes from a faster host, and the budget is met on that host only.

| part | runs | budget | CPU seconds, a98355e | CPU seconds, 9f8953b |
|---|---|---|---|---|
| `lane`, characterisation, training and the transistor lane (392 UI; 450 in 9f8953b) | 4 (tt, ss, ff; ss with doubled wires) | 5,600 | 5,842 (1,370 to 1,524 each) | 6,756 (1,636 to 1,719 each) |
| `model` | 3 | 750 | 916 (284 to 330 each) | 748 |
| `slicer_offset`, 30 seeds, with its own characterisation and training (288 to 324 of each) | 3 | 1,650 | 3,201 (1,060 to 1,076 each) | 2,274 at tt and ss; the run at ff stopped at seed 3 |
| `flow`, routed, and its timing | 1 | 2,200 | 2,099 | 3,794 |
| `flow_early`, clean, and the layout fault's patched copy, both stopped after clock-tree synthesis | 2 | 860 | 479 (234 and 245) | release only |
| the other three faults (the `model` bench at ss, `logic`, `ctle_headroom` at three corners) | | | about 320 | |
| unit tests, builds, block decks and `logic` | | 1,900 with the faults | about 1,440 | 2,036 with the faults and the run at ff of `slicer_offset` |
| total | | 12,960 | 14,299 | 15,608 |

The figures of each bench are its own `cpu_seconds` or `flow_cpu_s`; the last two rows are what remains of the total. The characterisation that every `lane`, `model` and `slicer_offset` bench repeats at its corner cost 259 to 330 CPU seconds a run in this run, about 3,000 in all, because benches share no results. The lane's length fell from 450 to 392 UI, which cut its ngspice time points by 12.8 % with the same eye, energy, drift and decisions at tt and ss (Benches, below), and the lean logic and the padded placement brought the routed flow from 3,794 to 2,099 CPU seconds. The mismatch bench now reads each flip from two runs and runs each die at its own gain code (Benches, below), which halved its decisions a seed but added operating points, so its cost did not fall.

The ref_dac's stacked cells of commit 5cdab87 had put a whole run at about 19,000 CPU seconds: they added about 700 devices to the lane (4.07 CPU seconds a bit), raised the `model` bench's characterisation from about 200 to 464 to 488 CPU seconds and the `slicer_offset` bench to 1,286 to 1,387 a corner. Two-high cells with twenty fins a unit add no device and match the major carry as well (`doc/failures.rst`).
