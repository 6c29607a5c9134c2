Design failures
===============

Each entry is a failure met while the blocks and benches were first built, with its cause and its fix.
Figures are from schematic simulations at tt unless a corner is named.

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

Deserialiser words with doubled wire loads (open)
   In the sign-off run with every wire load doubled, the word latency moved by 2 UI at every corner, and
   at ss 89 of the 352 compared bits were wrong although the slicers decided every bit correctly. The
   shift registers and the word registers of the deserialiser load too close together for the slower
   edges. No fix is in yet; the stretch row ``prbs_wires2`` stays missed and the item is on the pending
   list.

Reset against the clock edge
   Releasing rstn 20 ps before a ck0 edge let the counter's start slip by one clock between corners in the
   deserialiser's bench. The bench releases it between ck0 edges.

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
   With 100 segments the evenly spaced lumps reflected with |S11| of 0.38 near 22 GHz. 150 segments moved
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
