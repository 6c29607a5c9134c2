Design failures
===============

Each entry is a failure met while the blocks and benches were first built, with its cause and its fix.
Figures are from schematic simulations at tt unless a corner is named, and from the model where an
entry says so.

Front end
---------

Termination common mode at 6 mV
   The replica that sets the termination's common mode had no current, because the block's bias pin was
   left unconnected inside the subcircuit. The bias current now runs through the replica diode, whose drain
   is the termination's centre node.

CTLE peaking of only 4 dB
   A 400 ohm degeneration with an 80-fin pair and a 44 fF bank left the peak 4 dB over the DC gain, short
   of the channel's 14 dB. The pair was widened to 160 fins (gm/Id near 12), the degeneration raised to
   700 ohm and the bank to 60, 120 and 240 fF a side, which gives 8.2 dB at the top code.

CTLE tail collapse on long runs
   With the CTLE's gates on the pads and the common mode at 0.45 V, a long run of ones at ss and 0.650 V
   pulled the falling source to 38 mV, so its tail left saturation. The CTLE now takes its input from a tap
   at 40 % of each termination resistor, and the replica raises the common mode to about 0.55 V. The least
   tail voltage on the same run is 192 mV (``ctle_headroom`` bench).

VGA replica tracking the wrong way hot
   The vga_dac's replica of the quad's common-source node follows the threshold voltage, so at ss and 100 C
   it lowered vcp while the signal pair needed more drain voltage. From an ideal 0.48 V source the gain at
   the top code fell to +0.4 dB. Halving the replica's diode raised vcp by about 10 mV and the gain to
   +1.0 dB, which is only a partial fix. Driven by the CTLE, whose output common mode sits higher at ss,
   the same code gives +4.1 dB.

OSDI instance names
   Devices named with a ``P`` prefix were not found, because every BSIM-CMG instance loaded through OSDI
   must start with ``N``. Every device is now named ``N...``, pmos included.

VGA tail out of saturation at the ripple trough
   The tail was mirrored at 10 uA a fin, where its saturation voltage is 0.17 to 0.18 V, while the CTLE's
   output level left it 0.10 to 0.12 V at ss and 0.650 V with the input peak. It behaved as a 190 ohm
   resistor, its current followed the CTLE's output level and with it the supply, and the 30 mVpp ripple
   moved the top code's gain by 0.39 dB peak to peak. The headroom budget had given the tail 0.08 V, below
   its own saturation voltage. The tail is now mirrored at 1.25 uA a fin (1040 fins), where its saturation
   voltage is about 0.10 V, and the CTLE's loads fell from 275 to 260 ohm, which lifts its output by about
   12 mV. A wider signal pair compressed the gain by 1.3 dB at 400 fins.

Slicer and thresholds
---------------------

NAND latch after the StrongARM
   A NAND SR latch driven straight from the StrongARM's outputs decided wrongly at 20 mV and took 55 ps,
   because its input capacitance depends on the state it holds and its second output waits for the first.
   Inverter-buffered set and clear drivers on q and qb with weak keepers replaced it (23 ps at tt).

Hysteresis from the set drivers
   pmos set drivers whose gates hung on the StrongARM's outputs loaded them differently for each held
   state, which gave 3.6 mV of hysteresis. A second inverter stage isolates them, and the hysteresis is
   0.02 mV.

Kickback against the source impedance
   Doubling the slicer's pairs for speed doubled its kickback, and from a bare 500 ohm source the threshold
   gain rose to 1.12. With the summer node's 5 fF it is 1.05.

ref_dac cell accuracy
   Single-device current cells lost accuracy to their drain voltage (2.18 mV steps, 50.8 uA at some codes).
   Stacking each cell two high fixed both.

Fixed-gate steering in the ref_dac
   Holding one side of each steering pair at a fixed gate level leaked current into the low output at ss
   and bent the ends of the range by up to 3.5 LSB. Both gates now swing rail to rail from code inverters,
   and the ss error is within 0.6 LSB.

Major carry of the ref_dac under mismatch
   The first mismatch bench left 14.3 mV at tt and 14.6 mV at ss after trim, against 12 mV, and every seed
   above 9 mV had its data trim at code -1, where bits 0 to 6 hand over to bit 7. The cells were one fin a
   unit in weak inversion, where a unit's current moves by its threshold offset over n kT/q, about 57 % for
   one fin, so that carry's step reached 13.6 to 30.3 mV across seven seeds against 2 mV. Each unit is now a
   stack of 20 one-fin devices with tied gates (``ref_stack``), which averages 20 draws at a lower gm/I, and
   the sign-off run gives 3.2 mV at tt and 4.2 mV at ss. The stacks add about 700 devices to the lane, which
   costs about 30 % of its CPU time, and with them a whole sign-off run came to about 19,000 CPU seconds.
   Two-high cells with ten fins a unit add no device and gave a sigma of 2.25 LSB on that carry at ss (op
   runs of the DAC alone, 30 seeds), against about 1.5 LSB for the stacks. The stacks were replaced by
   twenty-fin units (Mismatch, below).

Error decisions held from the last bit
   Near its threshold an error slicer's StrongARM gives only a short pulse before precharge. The strong set
   driver then lifted q, the 6-fin clear driver could not pull qb down in time, and the keepers restored the
   last decision, so at ss a decision 0.1 to 0.2 mV above the threshold changed only in the next evaluation,
   183 to 190 ps after its clock edge. The error slicer drives no tap, so its qb clear driver now has 24 fins,
   as q's, and at ss a decision 0.2 mV above the threshold is valid in 97 ps. At 0.1 mV above it still waits
   for the next evaluation (``slicer_tb``, ss, on a copy of the slicer with the wider driver). A stronger set
   and buffer on q as well slowed the decisions below the threshold to 130 to 190 ps and was not kept.

Thresholds following the supply ripple
   With 30 mVpp of ripple at 100 MHz the error thresholds moved by 6.85 LSB at tt and 5.08 LSB at ss in the
   lane. Most of it came from the ref_dac. The switches' sources follow the code levels and the loads, and
   each carried its cell's full drain capacitance, so the ripple's displacement current went to the output
   that the bit steered to and scaled with the code. The bias mirrors added about 1.2 LSB through the drain
   voltages of Nmir and the pmos outputs. Each cell now sits under a cascode biased from the ref_dac's input
   current, the switches are smaller and the input is filtered, and the bias block holds Nmir's drain at the
   reference diode's voltage with a loop and cascodes every output but the termination's.

Major carry of the cascoded ref_dac
   The first cascoded ref_dac left its -1 to 0 carry at 0.1 LSB at ss (a DNL of -0.9 LSB). The one-fin
   cascodes of bits 0 to 2 and the fixed unit ran at 1 to 4 units a fin against 8 for the other bits, so
   their cells had more drain voltage. Those cascodes are now one-fin stacks 4 to 16 high, which puts every
   cascode near 8 units a fin, and the carry is within 0.03 LSB at tt, ss and ff.

Deserialiser and lane
---------------------

Supply lost in a large subcircuit call
   In the first lane run every device inside ``rx_lane`` sat at 0 V. ngspice drops the supply of a
   subcircuit call with more than 100 nodes: a test subcircuit worked with 100 and failed with 101. The
   ``err[31:0]`` bus stays inside ``rx_lane``, which leaves 94 nodes.

No operating point for the lane
   With the supply connected, ngspice's operating point of the whole lane ends in NaN after gmin and source
   stepping, and the transient operating point fails too. The AC-coupled clock buffer holds every slicer and
   the deserialiser's dynamic stages at mid rail, and the deserialiser alone already fails the same way.
   The lane now starts from initial conditions, with the slow nodes set from a separate operating point of
   the termination and the clock buffer at the same corner.

Deserialiser words with doubled wire loads
   In the first lane's sign-off run with every wire load doubled, the word latency moved by 2 UI at every
   corner, and at ss 89 of the 352 compared bits were wrong although the slicers decided every bit
   correctly. The word registers loaded through three stages from a counter flop while the shift registers
   moved on the other clock, and the words sat on one-fin dynamic nodes. The deserialiser was rewritten by
   hand with the load enable decoded a cycle early and static word latches (below).

Reset against the clock edge
   Releasing rstn 20 ps before a ck0 edge let the counter's start slip by one clock between corners in the
   deserialiser's bench. The bench releases it between ck0 edges.

Error decisions taken from the previous bit
   Each stream shifted on the other half's clock, about 97 ps after its slicer's clock edge at ss, and an
   error slicer within about 0.3 mV of its threshold took 80 to 124 ps to decide, so such a decision was
   captured with the previous bit. The windows that the lane reported left out the capturing stage's own
   setup time, and the lane is noise-free, so nothing showed it. Every decision now passes a retiming latch
   on its own half's clock, which shuts one full cycle after the slicer's edge, and the data pass the same
   latch so that data[i] and err[i] stay one bit. The latency grows by 2 UI, still one word in the model.

Thresholds settling through the compared bits
   The lane started the ref_dacs and the bias from zero, and the ref_dac's bias settles at 5 nA a fin, so
   the error threshold at code -41 read -175 mV at 2.4 ns and came within a quarter LSB only after 10 ns. An
   ``.ic`` of every node of the operating point alone did not help, because the kit's devices have internal
   nodes that ``.ic`` cannot set, and on the first step they pulled the ref_dac's nodes off again. Every
   started node except the clock buffer's and the summers' is now held at its level through 1 S for 0.1 ns.
   Holding the summers as well stopped ngspice on a time step too small.

Latency transient reaching back to the first bits
   With the retiming the first word after reset held the second bit that the slicers launched, next to the
   start of the run, and the characterisation read bit 0 as launched by ck180. The reset is now released one
   clock cycle later.

Clock buffer
------------

Keepers at the input stage
   One-fin keepers across the self-biased inverters formed a latch that a 100 mV input could barely flip,
   and ck0 followed the input crossing by 70 ps. The keepers were moved to the restoring stage at a fifth
   of its width.

Slow clock edges
   Six- and eight-fin drivers behind a two-fin input stage gave 33 ps edges. The chain was scaled to 10, 20,
   32 and 40 fins, for 8.8 ps edges at 0.3 mW.

Ripple on the clock delay
   With 30 kohm feedback the bias point followed the moving trip point too slowly, and 30 mVpp of supply
   ripple moved the ck0 delay by 5.5 ps. 10 kohm feedback with the keepers brought it to 2.8 ps.

Channel
-------

Touchstone port order
   With the ports ordered inp, outp, inn, outn the mixed-mode conversion paired the wrong ports and Sdd21
   came out as zero. The file now orders them inp, inn, outp, outn.

Dielectric fit
   Taking the line capacitance at 40 GHz left 8 % of excess capacitance at 7 GHz, which the RC branches
   cannot remove. Taking it at 300 GHz brought the S21 error at 7 GHz to about 1.3 %.

Reflection of the lumps
   With 100 segments the evenly spaced lumps reflected with a \|S11\| of 0.38 near 22 GHz. 150 segments moved
   the peak to about 33 GHz, beyond the Touchstone band.

Simulator memory
   ngspice kept every ladder node and grew by about 90 MB per simulated nanosecond. Every bench that holds
   the channel saves only the nets it measures.

DC point of the Touchstone file
   Extrapolating the √f loss from 20 MHz gave 0.40 dB at DC against the copper's 0.24 dB. The file carries
   an exact DC point.

Measurement code
----------------

Test tolerance in SI units
   ``pytest.approx`` keeps an absolute tolerance of 1e-12, so energies in joules and times in seconds passed
   whatever their value. The tests compare in pJ and ps, or state the tolerance.

Junction capacitance and long nets
----------------------------------

Slicer clock to output with junction capacitance
   Per-fin junction geometry (about 0.05 fF a fin on every diffusion) more than quadrupled the StrongARM's
   internal node capacitance, which had carried only overlap, and clock to output at 20 mV went from 22.9 to
   34.0 ps at tt and from 31.7 to 46.6 ps at ss. Widening the tail alone recovered only 2 to 3 ps, because
   the pairs' own junctions grow with them. The tail went to 64 fins, the pairs to 12, the pmos latch down to
   4 and the output chain was about doubled.

Slicer hysteresis after the resize
   With 12-fin pairs and junctions on the internal nodes, the 2- and 4-fin precharge devices no longer
   restored them within the low phase at ss, and the previous decision moved the threshold by 4.4 mV. The
   precharge devices are 6 fins, which gives 0.21 mV.

Slicer output into the lane's decision load
   The slicer bench loaded q and qb with 4 fF, while in the lane a data decision carries 8.6 fF of wire, both
   tap pairs' gates and the deserialiser's input. Loaded so, clock to output at ss was 45.8 ps. Set and clear
   drivers of 48 and 24 fins and a 16-fin cross-coupled pair bring it to 39.2 ps. Larger drivers reached
   37.3 ps but their state-dependent gate load raised the hysteresis to 4.3 mV, so they were not kept, and
   the h1 loop's slicer-and-latch allowance of 37 ps at ss was missed by about 2 ps. The output drivers of
   the first-tap entries below recovered the loop, which ``dfe_loop`` now holds at a positive margin at every
   corner.

Clock buffer edges with junctions and the larger slicers
   The larger slicers' clock pins, the 3.2 fF route and the drivers' own junctions took the slicer clock
   edges from 8.8 to 15.3 ps and the delay from 28.1 to 38.8 ps at tt. Doubling every stage left the delay at
   36.5 ps, because the self-biased input stage is loaded mostly by its own junctions. The input inverters
   are 40 fins, the restoring stage 48, the drivers 80 and 96, and the feedback resistors 5 kohm so that
   the bias still follows supply ripple: 9.4 ps edges and 30.7 ps delay at tt.

VGA bandwidth with junctions
   About 9 fF of drain junction on each quad device, 18 fF on each VGA output, took the least bandwidth over
   the gain span from 48.5 to 19.6 GHz at tt and from 42.8 to 15.6 GHz at ss. No change was needed against
   the 9 GHz row.

VGA degeneration without compensation
   Transposed from the bipolar reference with rg in place of rb, alpha at balance read gm(rg + RE)/(1 +
   gm·RE), and the 56 ohm RE lowered the bandwidth at every split. That sweep compared the arms at equal
   control steps, so at unequal gains, with the RE arm's pair 16 to 37 mV lower. Read at equal gain with the
   control common mode raised by I·RE, RE still lowers the least bandwidth over the span by 1.7 GHz, and the
   derivation with the fixed share of the gate capacitance shows why (README, VGA and its degeneration).
   RE is not in the quad or the gain DAC's replica of it.

RE arm held on the plain pair's drain level
   Holding the RE arm's pair drain exactly at the plain pair's level at every code did not converge at the
   upper codes, because even fully split that arm stays below the plain arm's top gain: the degenerated quad
   presents (1 + gm·RE)/gm at the pair drain, and more of the signal current is lost in the pair's own output
   conductance. The sweep keeps the I·RE common mode, which leaves the RE pair the more drain voltage, and
   adds one held point at full split.

CTLE bank plates
   The bank's plates were held to ground by 200 kohm and settled with a 48 ns time constant (69 ns at ss),
   longer than the lane, and a comment claimed they sat at the source level. Each bit now has clamp devices
   that tie its plates to ground while the bit is on, and the plates settle within 1 mV in 1.0 ns at tt (a
   transient of the CTLE outside the committed benches).

Deserialiser
------------

Load window from a three-high NAND
   In the rewritten deserialiser at ss the even load window came from a three-high 2-fin NAND of the clock
   and two counter bits, whose pull-down took longer than the 71 ps clock phase, so no word ever loaded. The
   enable is decoded a cycle early into a flop, and each window is a two-input gate of a clock and one
   settled enable.

Word latch written too weakly
   With doubled wire loads at ss the word latches never changed, because the storage node was written through
   one-fin stages and then had to flip its 1 fF output inside a window in which load and load_b overlapped by
   35 ps. The window is made twice from the clocks, a NAND for load_b and a NOR for load, each through a
   24-fin inverter, and the latch keeps its storage node with its own small inverter and drives the output
   through a separate one.

Odd enable sampled late
   The odd enable flop sampled the buffered even enable half a clock period after the counter edge with
   16 ps of setup left, and reached only 0.45 V at ss with doubled wires. It samples the even enable flop's
   own output.

Logic and model
---------------

Loops wandering in mission mode
   With fine steps of 1/32 LSB a word on the levels and 1/64 code on the taps, the levels and h1 drifted
   across the flat bottom of the sign-sign cost, the 2,048-word moving averages swung by 3.8 LSB and
   ``lms_words`` read about 247,000 on a 250,000-word run (model). Steps of 1/256 code a word for the levels
   and taps and 1/64 code every 16 words for the gain bring the swing to 1 to 2 LSB.

Icarus and the inside operator
   Icarus 13 rejects ``inside`` ("sorry: inside expressions not supported yet"). The time-out select is
   written without it.

Register write lost after reset
   A register write in the first two clocks after ``rst_n`` rose was lost in the reset synchroniser, and a
   time-out case ran through to mission mode. The logic bench clocks twice after reset before its first
   access.

Convergence read on a failed bring-up
   With the summer's load capacitor written in picofarads the sequencer ended in its failed state, yet
   ``lms_words`` read 180,185 and the row passed, because frozen codes look settled to the moving-average
   rule. A run that ends outside mission mode now counts as never converged.

Slow training and GetWave
   The bit-level summer summed every cursor of a 500-UI pulse for every bit, and the filter of VGA code 0 was
   never shortened because its response is all zeros. Cursors are trimmed where the dropped ends sum below
   1e-4 of the largest, the linear part is cached per code over one PRBS period, and a zero response trims
   to one tap. 250,000 words take 2 to 4 CPU seconds.

Codes lost on reset in the characterisation
   A first slicer search read the ref_dac step as 0.40 mV a code, because ngspice's ``reset`` restores every
   altered source, so the codes were lost between trials. Codes that must survive a reset are on PWL sources
   or parameters, and the search runs in one transient: 1.72 mV a code at tt.

Operating points of the front end with both DFE halves
   Every operating point with the slicers in place went through gmin stepping, about 1.3 s each. The code
   sweeps run on the front end and summers alone, and the slicers' load is taken from one run with both
   halves as a ratio of the summer's response.

Slicer latches at their metastable point
   The operating point put every slicer latch at its midpoint, so the h2 tap, switched by the slicer's own
   decision, showed no step. 10 kohm holds on q and qb fix the decisions in the DC and AC runs.

Benches
-------

A node named like a loop vector
   A behavioural node named ``code`` in a known-answer deck shadowed the control loop's vector of the same
   name in ``$&`` substitution, and every ``wrdata`` file landed under one name. The node was renamed, and the
   sign-off deck's control block warns against such names.

Two lanes in one folder in the phase sweep
   The phase sweep took its codes from a lane run at ss, through a pattern rule with two targets. Asked for
   the sweep while that lane was still running, make started a second lane in the same folder, which removed
   the first one's codes. The sweep now takes its codes from the model bench at ss, in a folder of its own,
   which characterises and trains as the lane bench does in a tenth of its time.

Eye centre read 0 ps at every phase
   The eye centre was the middle of the open range within ±0.5 UI, and the summer's eye stays open across
   the whole range. The sweep runs ±1 UI and takes the middle of the two half-height points.

Negative values in compose
   ``compose levels values 0 0.12 0 -0.12`` gave a vector of three values, because ngspice read ``0 -0.12``
   as one difference. A negative value in such a list is written in parentheses, as the slicer bench does.

First-tap level search at ff with the passives high
   ``dfe_loop`` finds the two input levels that put ±20 mV on each launching slicer in three coarse runs. Its
   steps took each level's secant from the run before, and the first run's -0.1 V level lies in the VGA's
   compression, so at ff with the passives 20 % high the second step overshot to levels where the halves
   decided against the pattern, and the measured run reached -20.0 and +66.5 mV (``make crossed``,
   schematic). Each step now takes the
   slope between the two levels of the same run, which both lie in the linear range with the other half's
   decision low. The crossing then reached -19.9 and +20.5 mV and gave an h1 margin of 27.8 ps.

First-tap levels at ss with the passives low
   At ss devices with the passives 20 % low the VGA's gain at code 22 is 0.28, and the first run's -0.1 V
   level reached -28 mV at the summer against a full-scale h1 of about 37 mV. The even decision stayed high
   and the odd one low through every run, and the search trimmed the average of the two halves' levels
   without a single decision changing. ``dfe_loop`` now chooses its gain code at each corner, the lowest
   code whose operating point with the taps off puts 80 mV on both summers at the first level, and raises it
   by 4 while the first run does not decide with the pattern. At this crossing it takes code 63 and gives an
   h1 margin of 11.8 ps (a one-off run of the deck with the passives at 0.8, schematic).

First-tap level search behind the front end
   With the VGA driven through the pads, the termination and the CTLE instead of from ideal sources, the
   summers' steps arrived about 9 ps later, and at ss the launching edge found the summer at about 78 % of
   its step. The search ended at -21.3 and +17.4 mV, and ``deck_measure.py`` rejected the run. The first run
   now measures the delay from the driver to the summers (27 ps at ss) and later runs lead by it.

Clock buffer at its trip point in the mismatch bench
   With the slicers clocked through the clock buffer, every operating point put the AC-coupled buffer at its
   trip point and ck0 near mid rail, where the StrongARMs half decide, and every analysis after a change of
   codes needed gmin stepping, so a seed at tt cost 32 CPU seconds. The buffer's inputs are now held where
   the low half of the clock puts them until 3 ps into the run, and a settling operating point follows any
   change of boost, gain or taps. A seed at tt then costs about 12 CPU seconds.

Decisions read before the clock buffer's delay
   The mismatch bench read each decision 1.5 ps before the bench clock's fall, which with the clock buffer in
   place comes about 35 ps before ck0 falls at ss, so every decision at ss was read before its slicer had
   resolved and seed 16 showed at least 54 mV. Each run now stops when the slicers that it needs have
   resolved, or as ck0 falls through 90 % of vdd, and the bench counts the decisions read the second way.

First tap
---------

h1 loop short at ss
   The first ``dfe_loop`` runs, with h1 at code 13, gave an h1 margin of 7.5 ps at tt, -10.6 ps at ss, -7.3 ps
   at ss and 0 C and 19.9 ps at ff (full scale gave 11.8 ps at ss). The decision came 40.3 ps after the clock
   at ss, close to the slicer bench's 39.2 ps, but the other half's summer then took 31.6 ps to settle within
   10 % of its h1 step, against 20 ps in the plan. Each clear driver of the output latch starts a stage before
   the other output's set driver, so qb fell before q rose and the other half's h1 pair crossed over near
   0.3 V with both devices almost off. Its tail node fell by about 0.1 V and recovered slowly through the
   pair, which drew extra current from one load and held the summer 10 to 20 % past its final level for some
   40 ps.

Output drivers for the crossover, first attempt
   The set drivers were widened from 48 to 64 fins and the clear drivers narrowed from 24 to 12 fins on q
   and to 6 on qb, so that the rising output leads in both directions. The margin went to 24.8 ps at tt,
   11.2 ps at ss, 14.5 ps at ss and 0 C and 33.7 ps at ff, and the lane at ss decided all 352 bits with an
   eye of 101.7 mV and 0.332 pJ/bit (101.8 mV and 0.331 pJ/bit before). With every wire load doubled at ss,
   however, q fell through mid rail up to 55 ps after the clock, against 43 ps before, and the deserialiser
   lost 90 of 352 bits while every slicer decided correctly. The same lane with the original latch and the
   same codes had no error, so the change was reverted. Clear drivers of 8 fins on both outputs, tried at ss
   with the input levels held, were worse still (q at 55 ps at 1x wires).

Output drivers for the crossover, second attempt
   q keeps its 24-fin clear driver, so it falls as fast as before. qb, which carries under half of q's load,
   gets a 128-fin set driver behind a 32-fin buffer and rises before q has fallen far, and its 6-fin clear
   driver holds its own fall behind the rise of q. The set driver of q is 64 fins. With h1 at code 13 the
   margin is 23.2 ps at tt, 8.9 ps at ss, 12.4 ps at ss and 0 C and 32.4 ps at ff. After a falling decision
   the summer still overshoots by 8 % of its step at ss, inside the 10 % band, and a 64-fin set driver on qb
   left 11 % and 4.3 ps. Full scale now settles later than code 13, because the pair needs a wider gate
   difference to steer the whole current while qb's fall is held back, so the bench runs at full scale:
   22.0 ps at tt, 6.3 ps at ss, 10.5 ps at ss and 0 C and 31.9 ps at ff. In the slicer bench the later output
   at 20 mV is now qb, whose fall is slow by design: 42.1 ps at tt, 58.2 ps at ss and 31.4 ps at ff, while q
   crosses mid rail within 30.1, 42.1 and 22.7 ps in ``dfe_loop``. The hysteresis is 0.45, 1.09 and 0.06 mV,
   the offset at most 0.43 mV, and the slicer's power at tt rose from 138 to 157 uW. The lane at ss decided
   all 352 bits with an eye of 101.9 mV and 0.333 pJ/bit, and with doubled wire loads all 352 bits with an eye
   of 104.0 mV. The change is kept.

Mismatch
--------

ref_dac cells with twenty fins a unit
   To bring the sign-off run back within its CPU budget the cells are two high again, with twenty fins a
   unit and 4,000 fins in the bias, so no device is added. Over 30 seeds at ss (operating points of the DAC
   alone with every device drawn, run outside the committed benches, schematic), the -1 to 0 carry has a sigma of 1.51 LSB (2.81 at worst) and every other carry 0.85 LSB or less,
   against 2.13 LSB (3.95 at worst) with ten fins a unit, 1.50 with four-high cells of ten fins and 1.83 with
   three-high. ref_dac_tb at ss gives a step of 2.46 mV a code and a common mode of 457 mV, against 2.45 mV
   and 470 mV for the stacks (make blocks, schematic). slicer_offset gives 6.4 mV at tt, 4.9 mV at ss and 7.6 mV at ff in 435, 479
   and 401 CPU seconds (sign-off run of commit ead5827, schematic), against 3.2 and 4.2 mV for the stacks at
   tt and ss. The worst seeds have their data trim at -1, next to the major carry.

Characterised ref step with the twenty-fin cells
   The characterisation searched each slicer's threshold at ±40 codes two clock cycles after it changed the
   code, in the run that had searched the offsets at code 0. The twenty-fin cells load each s node of the
   ref_dac about twenty times as much, and a 40-code step settled with a time constant of about 1 ns (82 %
   of the step after 1 ns at tt, 99.9 % after 9 ns; a transient of one ref_dac on the bias block, run outside
   the committed benches, schematic). The search read 1.71 mV a code at tt and 0.87 mV at ss (lane bench
   runs on the working tree), where the stacks had given 1.82 and 1.71 in the sign-off run of commit
   5cdab87, and the model trained the ss gain to code 10. The thresholds now have a run of their own, with
   the codes held from the operating point: 1.92 mV a code at ss and 1.80 at ff, and the model trains the ss
   gain to code 25 (sign-off run of commit ead5827). In the product the logic leaves 8 words (18 ns) out of
   its counts after every threshold change.

Bias master in weak inversion (not repaired)
   In the sign-off run of commit 19d2ffa the mismatch bench stopped at ff on seed 3, whose path from the
   pads to the summer had a gain of 0.0146 at the codes trained at ff. That seed drew +12.9 mV on Nref and
   -16.2 mV on Nmir, two 10-fin devices at 5 uA a fin, which sit in weak inversion at 0 C, so the loop
   copied about half of the reference into every block at once. Over 40 draws of the bias block alone at ff
   (operating points run outside the committed benches, each output into a 4-fin diode, schematic) the
   outputs moved together by 18 % sigma and each by 21 %. Three attempts to lower the common part each lost
   operating points: Nref, Nmir and the devices mirrored from Nref three high at 28 fins (8 % together,
   14 % each) left 2 of the 74 ops of the characterisation's dc deck at ff without a solution; two high at
   20 fins (11 % and 15 %) lost the dc deck at tt and the start ops of seeds 17 and 19 at ff; the same with
   ``.option noopiter`` and a nodeset of 0.35 V on the reference in every deck still lost the dc deck at tt,
   where gmin and source stepping both failed. Wider single devices (40 fins, 16 % together) lost one op of
   the dc deck too. Every lost op ended in NaN on the bias block's nodes, and the committed sizes never lost
   one. The pmos outputs at 2.5 uA a fin sit in weak inversion as well, where only more fins lower their
   spread and a stack would take the drain voltage that the outputs need at the ripple trough. The bias
   block is unchanged, and the row stays in ``signoff/pending``.

Mismatch seeds at ss left without a figure (not repaired)
   Once each drawn die ran at its own gain code and each flip was read from two runs' strongarm output
   differences, a run counted as decided only when that difference reached 100 mV at the fall of ck0. At ss
   the runs near a flip stay below that, so they were dropped and the searches of seeds 7, 22, 24, 25 and 27
   swung between two drives until their 20-run cap, seed 12's muted search did not settle in 10 runs, and
   seed 26's decisions were not monotonic in its input: 7 of 30 seeds without a figure. At 30 mV, seeds 7
   (its searches not settled) and 26 (not monotonic) still have none (``signoff sim slicer_offset`` on the
   working tree above commit 2132f32, and the sign-off run of commit a98355e, schematic), so the row is not
   met at ss and stays in ``signoff/pending``.

Logic and model
---------------

Deserialiser latency one word too long in the model
   Training delayed the words into the logic by ``ceil(latency_bits / 32)`` words, two words for the 47 bits
   that the characterisation measures. The model already applies the codes set at one word's edge to the
   whole next word, so a pipeline of N words gives a round trip of N + 1 edges, where the slice takes 2 for
   a latency between 33 and 64 bits. The pipeline now holds the whole words between the end of a word and the
   wclk edge that takes it, one word for 47 bits. The model bench at tt then trained boost 4, gain 23, h1 11
   and h2 0 (``signoff sim`` of the ``model`` bench on the working tree, model on a characterisation of the
   schematics).

Latency transient without an operating point
   The characterisation's latency deck, with the deserialiser on the clock buffer and four slicers, found no
   plain operating point after 480 CPU seconds, and with KLU from initial conditions it stopped on a time step
   too small at the first clock edge. It now starts from initial conditions with the clock buffer's inputs
   and the bias at their own operating point, and a 1 Tohm shunt on every node lets KLU through (runs of
   ``benches/characterise.py`` at tt, ss and ff, schematic).

GetWave feedback read at its own instant
   GetWave subtracted each decision's tap feedback from the sample at which the decision fell, so a host
   that interpolated the output at the sampling instant blended in the feedback of the decision being read.
   On the synthetic characterisation the eye at the instants read 117.9 mV against Init's 143.6 mV. The
   feedback now shows from the next sample on, and the same eye reads 144.2 mV (``tests/test_ami.py``, model).

Outage case reading the error thresholds
   The first outage case compared every threshold before and after a 100,000-word outage and read moves of
   81 codes on a lane that had recovered, because the error slicers' threshold alternates between +dLev1 and
   -dLev0 every 64 words. The case now compares the levels in LEVELS, the gain, the taps and the data
   thresholds.

Logic flow
----------

APB port constrained at half a period each way
   The register port's inputs and outputs were first given half the period each. ``pslverr`` is decoded from
   ``psel`` and ``penable`` within the access phase, so that budget left nothing for the decode and its port
   buffers, and the flow ended at -61 ps of setup slack on ``pslverr`` after repair at global routing. The
   port now takes 30 % of the period each way, which leaves the master and the logic their own shares.

Flow past its CPU budget
   The plan gave the flow and the layout fault 1,100 CPU seconds each. The logic synthesises to about 11,500
   cells (1,381 of them flops with asynchronous set and reset), and one flow on one core costs about 570 CPU
   seconds up to global routing and 2,450 in detailed routing, whose first pass takes 16 minutes. Placement at
   20, 30 and 55 % utilisation and untimed placement left that pass at the same pace. The layout fault
   therefore runs with ``signoff run --release`` only.
   The logic was then made lean (one best record in place of one for each CTLE code, no reset on registers
   that a phase loads first, votes and counts on 8 of each word's bits), which placed 7,589 cells, and every
   cell got a free site on each side, because the router's pin access on rows of abutting cells had cost
   about 220 CPU seconds at global routing and 205 again at detailed routing. The routed flow then took 2,099
   CPU seconds, and the layout fault runs in every run on the flow stopped after clock-tree synthesis (the
   sign-off run of commit a98355e).

Pin access on abutting cells
   With the cells abutting in their rows, pin access took about 220 CPU seconds in global routing and 205 in
   detailed routing on 12,410 cells. One free site on each side of every cell
   (``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`` and ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``) brought them to 18 and
   22 seconds (``flow/flow.py`` runs on the logic of commit 2132f32, with other work on the machine).
