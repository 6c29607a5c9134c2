Design review
=============

The plan was reviewed against the specification by reading and arithmetic before the blocks were designed,
and a second reading added two cases. Each finding is kept here with its failing case, its severity, the
fix taken, and the test or run that covers it. Where nothing has run yet, the entry says so. Every figure
in the table comes from a simulation of the transistor schematics, by the bench that the entry names; none
comes from the model or from a layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gain loop holds the data level at its target, so a CTLE sweep scored on the level picks a code
       by dither, and with the gain frozen the largest boost always wins.
     - serious
     - Each code is scored by its inner eye edge, found by a downward search of the error threshold with
       the loops frozen.
     - None yet. The logic is not built.
   * - R2
     - A fixed-length offset search always ends, so an offset beyond the trim range passes with 46 mV left.
     - serious
     - A 256-word check after the search fails calibration and names the slicer when the code sits at an
       end with a split outside 40 to 60 %.
     - None yet. The logic bench with its failing-calibration case is not built.
   * - R3
     - A self-seeding PRBS7 checker locks on an all-zero stream from a dead path.
     - serious
     - The checker rejects an all-zero seed, locks after 16 good words of 8 to 24 ones, runs free after lock
       and reseeds after a word with more than 8 errors.
     - None yet. The logic is not built. The lane's own comparison counts an all-zero stream as errors
       (``tests/test_lane_measure.py``).
   * - R4
     - Sign-sign loops never rest, so an instantaneous 2 LSB test reports no convergence on a converged lane.
     - serious
     - LMS runs on in mission mode, and convergence is the first word after which every code's 2,048-word
       moving average stays within 2 LSB of its final one.
     - None yet. The model and logic are not built.
   * - R5
     - The statistical eye carries noise and jitter while the transient is silent, which alone exceeds 20 %
       of a 40 to 60 mV eye.
     - serious
     - The model is compared on its noise-free eye for the lane's own bits and sampling phase.
     - None yet. The model is not built.
   * - R6
     - 350 UI left as few as 224 compared bits for half of the word phases.
     - serious
     - 450 UI, whole words of ``data[31:0]`` compared, and the deserialiser's reset released at the channel's
       flight time.
     - ``lane`` bench: 352 bits compared in 11 whole words at tt, ss and ff (schematic).
   * - R7
     - Muting the path by VGA code 0 hides the CTLE's and VGA's offsets from offset calibration.
     - serious
     - The error slicer tracks both data levels and the data threshold moves by half their difference. The
       mismatch bench draws every device from the CTLE input to one half's slicers.
     - None yet. The mismatch bench and the logic are not built.
   * - R8
     - Offset calibration as written costs about an hour of transistor time a seed.
     - serious
     - The mismatch bench runs the binary search with a few clocks a step.
     - None yet. The mismatch bench is not built.
   * - R9
     - At ss and 0.650 V with all of the quad's current in one RE, the VGA's stack left 35 mV for a 50 mV
       input peak.
     - serious
     - A 0.13 V load drop with a wide signal pair, replica-set common modes, and a stack worked at 0.650 V.
     - Worked on the schematic at ss, 0.650 V and 100 C with the full split: the signal pair is the short
       element, at the edge of triode, and from an ideal 0.48 V source the top-code gain was -0.6 dB there.
       Driven by the CTLE, ``vga_ac`` gives +4.1 dB at ss and 0.665 V. The ripple-trough case has not been
       rerun with the CTLE and stays on the pending list.
   * - R10
     - The operating point at the driver's first bit leaves 400 mV on the coupling capacitors for 10 us.
     - serious
     - The driver and the clock source start at mid swing after the operating point, and the lane checks the
       mean pad voltage over a PRBS7 period.
     - ``lane`` bench: the mean pad voltage over a PRBS7 period is 2.9 mV at tt, 3.2 mV at ss and 2.6 mV
       at ff (schematic). The lane now starts from initial conditions, since ngspice finds no operating point
       for it, and the coupling capacitors start with no differential charge.
   * - R11
     - The clock phase left out the clock buffer's delay, so the lane would sample 0.3 to 0.4 UI late.
     - serious
     - The sampling instant runs from the clock pins through the clock buffer to each slicer, and the lane
       reports the eye centre against each sampling instant.
     - ``lane`` bench: the eye centre lies 0 ps from the sampling instant at tt, +1 ps at ss and -2 ps at ff
       in both halves (schematic, with the clock phase chosen at tt). The eye stays open across the whole
       +-0.5 UI sweep, so the figure is the middle of the sweep. The model's characterisation file is not
       built.
   * - R12
     - The word table and the convergence rule did not fit: the slow gain loop no longer fits each code's
       window.
     - serious
     - Gear-shifted steps, a dead band on the gain loop, stored codes per CTLE setting, and a word table sized
       on the model.
     - None yet. The model and logic are not built.
   * - R13
     - The return loss margin at ss is thin once the CTLE input is counted.
     - minor
     - 10 fF a side budgeted beyond the pad, and a 2-bit termination trim if the row misses.
     - ``return_loss`` bench at every corner: 13.3 dB at tt, 10.7 dB at ss, 14.4 dB at ff, so no trim is
       needed yet.
   * - R14
     - The h1 loop has 4 ps to spare in one UI.
     - minor
     - The ``dfe_loop`` bench measures the margin at every corner, with the loop-unrolled first tap as the
       fallback.
     - None yet. The ``dfe_loop`` bench is not built.
   * - R15
     - FinFETs at 0.665 V can be slower cold, which no locked corner covers.
     - minor
     - The VGA and DFE benches also run at ss and 0 C as the project's own rows.
     - ``vga_bandwidth_cold`` and ``vga_gain_span_cold``, project rows on the ``vga_ac`` bench at ss and 0 C:
       41.4 GHz over a 12.5 dB span (schematic). The DFE's cold rows wait for the ``dfe_loop`` bench.
   * - R16
     - CI time left out characterisation and mismatch runs.
     - minor
     - Lanes run first and the real time of every bench is recorded.
     - CI time is recorded in the README.
   * - R17
     - With the CTLE's gates on the pads, a run of seven ones at ss and the ripple trough swings each source
       by about 0.16 V, and the falling one pulls its tail out of saturation. No common mode fits the stack.
     - serious
     - The CTLE takes its input from a tap at 40 % of each termination resistor, and a replica of the CTLE's
       input device over its tail headroom sets the common mode near 0.55 V.
     - ``ctle_headroom`` bench, a project row at every corner: least tail voltage 160 mV at tt, 192 mV at ss,
       131 mV at ff. The same run with the plan's connection gave 38 mV at ss.
   * - R18
     - If the deserialiser changes its words on the rising edge of the word clock, the logic's clock tree
       lets some input flops take the new word and others the old one.
     - serious
     - ``data`` and ``err`` change on the falling edge of ``wclk``. The flow's input delays are to be taken
       from the minimum and maximum delays measured on the transistor deserialiser.
     - ``benches/deserializer_tb.sp``: data and err change 171 to 249 ps after wclk falls at tt (183 to
       263 ps at ss, 164 to 241 ps at ff), with no word error. The flow is not built, so its input delays are
       on the pending list.
