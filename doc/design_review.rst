Design review
=============

The plan was reviewed against the specification by reading and arithmetic before the blocks were designed,
and a second reading added two cases. The first lane on transistors was then reviewed by reading its
netlists, benches, measurements and documents, which added R19 to R27. Each finding is kept here with its
failing case, its severity, the fix taken, and the test or run that covers it. Where nothing has run yet,
the entry says so. Each figure names the bench that made it and says whether it comes from the transistor
schematics or from the model. None comes from a layout.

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
     - ``logic`` bench, cases ``sweep_choice_code_2`` and ``sweep_choice_code_6``: every CTLE code but one
       carries an extra pole at 3 GHz, and the sweep chooses that code in both cases (model core).
   * - R2
     - A fixed-length offset search always ends, so an offset beyond the trim range passes with 46 mV left.
     - serious
     - A 256-word check after the search fails calibration and names the slicer when the code sits at an
       end with a split outside 40 to 60 %.
     - ``logic`` bench, cases ``calibration_data_odd_high`` and ``calibration_error_even_low``: an offset 50 mV
       beyond the trim range on one slicer, of either sign, ends in the failed state with the calibration
       cause and names that slicer only (model core).
   * - R3
     - A self-seeding PRBS7 checker locks on an all-zero stream from a dead path.
     - serious
     - The checker rejects an all-zero seed, locks after 16 good words of 8 to 24 ones, runs free after lock
       and reseeds after a word with more than 8 errors.
     - ``logic`` bench, cases ``dead_path`` and ``all_zero_stream``: no lock, and the sequencer fails on its
       lock time-out; ``error_count_once``: 40 planted bit errors count as 40 (model core). The lane's own
       comparison counts an all-zero stream as errors (``tests/test_lane_measure.py``).
   * - R4
     - Sign-sign loops never rest, so an instantaneous 2 LSB test reports no convergence on a converged lane.
     - serious
     - LMS runs on in mission mode, and convergence is the first word after which every code's 2,048-word
       moving average stays within 2 LSB of its final one.
     - ``model`` bench: ``lms_words`` by this rule on a 250,000-word run, with LMS running on in mission mode,
       and a run that ends outside mission mode counts as never converged (``tests/test_model_core.py``).
       Figures in the README's results (model).
   * - R5
     - The statistical eye carries noise and jitter while the transient is silent, which alone exceeds 20 %
       of a 40 to 60 mV eye.
     - serious
     - The model is compared on its noise-free eye for the lane's own bits and sampling phase.
     - ``lane`` bench: ``model_error_pct`` compares the model's noise-free eye, sampled at the lane's own
       slicer clock crossings on the lane's own bits and codes, with the lane's eye. The statistical eye is
       printed apart as an estimate (``stat_eye_estimate_mv``, 0.3 ps rms jitter assumed). In the sign-off
       run of commit 29778dc the model's error was 6.5 % at tt, 7.8 % at ss and 4.9 % at ff (schematic lane,
       model).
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
     - ``slicer_offset`` bench at every corner: every transistor from the pads to one half's slicers is drawn
       for 30 seeds, the trims are searched with the path muted, and the data threshold is moved by the error
       slicer's move at the trained gain code, as the logic composes it. The largest offset after trim is
       6.4 mV at tt, 4.9 mV at ss and 7.6 mV at ff, with no calibration failure (schematic, sign-off run of commit ead5827). Before trim the
       data threshold lies up to 37 mV from the muted path's centre. The first bench run found the ref_dac's
       major carry 13.6 to 30.3 mV wide with one-fin cells in weak inversion, which left 14.6 mV at ss; the
       cells now have twenty fins a unit (``doc/failures.rst``). ``logic`` bench, case
       ``calibration_in_range``: every trim lands within 1 LSB of the value that cancels its slicer's offset
       (model core).
   * - R8
     - Offset calibration as written costs about an hour of transistor time a seed.
     - serious
     - The mismatch bench runs the binary search with a few clocks a step.
     - ``slicer_offset`` bench: each step is one decision from the last operating point, with the code
       inverters' outputs moved to the new code, since the transient has no noise. 30 seeds cost 401 to 479
       CPU seconds a corner in the sign-off run of commit ead5827, against the 600 aimed at (schematic).
   * - R9
     - At ss and 0.650 V with all of the quad's current in one RE, the VGA's stack left 35 mV for a 50 mV
       input peak.
     - serious
     - A 0.13 V load drop with a wide signal pair, replica-set common modes, and a stack worked at 0.650 V.
     - Project rows on ``vga_ac`` at ss and 0.650 V with the CTLE driving: ``vga_trough_bandwidth`` 15.3 GHz
       over ``vga_trough_gain_span`` 12.6 dB, ``vga_trough_compression`` 0.55 dB at the top code with 50 mV
       at the VGA input, and tail rows for the CTLE (176 mV), the VGA (97 mV) and the summer (182 mV)
       (schematic, sign-off run of commit ead5827). The VGA's tail sits 83 mV below its saturation
       voltage there, so its current follows the CTLE's output level: the CTLE's common mode is set by its
       275 ohm loads, not by a replica of the VGA's pair as the fix intended. The quad carries no RE (R23). The
       tail was brought into saturation later (R29).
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
     - ``model`` and ``lane`` benches: the characterisation measures the sampling instant from the clock pins
       through the clock buffer to each slicer's decision, and the model trains at that instant. The lane
       reports the eye centre, where the eye height falls to half its best on either side, against each
       slicer's clock edge: +10 ps at tt, +14 ps at ss and +7 ps at ff in the sign-off run of commit ead5827 (schematic). The
       eye is flat-topped and lopsided, so its half-height centre lies later than its best point.
   * - R12
     - The word table and the convergence rule did not fit: the slow gain loop no longer fits each code's
       window.
     - serious
     - Gear-shifted steps, a dead band on the gain loop, stored codes per CTLE setting, and a word table sized
       on the model.
     - ``logic`` bench and ``model`` bench: gear-shifted steps (register ``STEPS``), a 2 LSB dead band, and the
       gain and taps stored at each CTLE code. A loop simulation on the model sized the steps: with fine steps
       of 1/32 LSB the moving averages swung by 3.8 LSB and ``lms_words`` read about 247,000, with 1/256 LSB
       it reads about 114,900, at the start of the final phase (model).
   * - R13
     - The return loss margin at ss is thin once the CTLE input is counted.
     - minor
     - 10 fF a side budgeted beyond the pad, and a 2-bit termination trim if the row misses.
     - ``return_loss`` bench at every corner: 13.3 dB at tt, 10.7 dB at ss, 14.4 dB at ff, and the same with
       every wire load doubled (``make margins``) and 10.69 dB at ff devices with passives at +20 %
       (``make crossed``), so no trim is needed yet (schematic).
   * - R14
     - The h1 loop has 4 ps to spare in one UI.
     - minor
     - The ``dfe_loop`` bench measures the margin at every corner, with the loop-unrolled first tap as the
       fallback.
     - ``dfe_loop`` bench and the project rows ``h1_margin`` and ``h1_margin_cold``, at the ripple trough with
       a 20 mV input and h1 at full scale: 22.0 ps at tt, 6.0 ps at ss, 10.4 ps at ss and 0 C and 31.9 ps at
       ff after 10 ps for the receiving slicer's set-up and the clock skew (schematic, sign-off run of commit
       ead5827). With every wire load doubled it is 17.4, -2.3 and 29.3 ps at tt, ss and ff (``make margins``). The first run gave
       -10.6 ps at ss, and two sizings of the slicer's output latch recovered it (``doc/failures.rst``).
   * - R15
     - FinFETs at 0.665 V can be slower cold, which no locked corner covers.
     - minor
     - The VGA and DFE benches also run at ss and 0 C as the project's own rows.
     - ``vga_bandwidth_cold`` and ``vga_gain_span_cold``, project rows on the ``vga_ac`` bench at ss and 0 C:
       15.8 GHz over a 12.3 dB span, and ``h1_margin_cold`` on ``dfe_loop`` at ss and 0 C: 10.4 ps
       (schematic). ``make crossed`` runs every deck at ss and 0 C with passives at +20 %.
   * - R16
     - CI time left out characterisation and mismatch runs.
     - minor
     - Lanes run first and the real time of every bench is recorded.
     - CI time is recorded in the README: 2,010 s and 7,975 CPU seconds on 8 cores for the sign-off run of
       commit 29778dc.
   * - R17
     - With the CTLE's gates on the pads, a run of seven ones at ss and the ripple trough swings each source
       by about 0.16 V, and the falling one pulls its tail out of saturation. No common mode fits the stack.
     - serious
     - The CTLE takes its input from a tap at 40 % of each termination resistor, and a replica of the CTLE's
       input device over its tail headroom sets the common mode near 0.55 V.
     - ``ctle_headroom`` bench, a project row at every corner, with every block on the bias block: least tail
       voltage 152 mV at tt, 143 mV at ss and 147 mV at ff (sign-off run of commit 19d2ffa, schematic). A run
       with the plan's connection, on the first-cut circuits, gave 38 mV at ss.
   * - R18
     - If the deserialiser changes its words on the rising edge of the word clock, the logic's clock tree
       lets some input flops take the new word and others the old one.
     - serious
     - ``data`` and ``err`` change on the falling edge of ``wclk``. The flow's input delays are taken from
       the least and greatest delays measured on the transistor deserialiser, 79.9 and 165.1 ps.
     - ``benches/deserializer_tb.sp`` on the deserialiser of commit 19d2ffa: data and err change 82.7 to
       155.3 ps after wclk falls at tt (86.3 to 160.9 ps at ss, 79.9 to 152.0 ps at ff), with no word error
       (``signoff sim``, schematic), and 88.6 to 165.1 ps at ss with doubled wire loads. The ``flow`` bench
       times the routed logic with these delays: 0.190 ns of setup slack and 0.022 ns of hold slack at the
       worse corner (sign-off run of commit 9f8953b, routed layout).
   * - R19
     - No device carries junction geometry and the long nets carry only a local wire load, so every drain has
       only its overlap capacitance and every bandwidth and timing figure is optimistic.
     - serious
     - Every device carries ``asej``, ``adej``, ``psej`` and ``pdej`` from a per-fin geometry (27 nm fin pitch
       by a 54 nm contacted gate pitch, half on a diffusion shared in a stack, from the ASAP7 PDK Design Rule Manual,
       Sections 3.3 and 3.4). The clocks, the VGA outputs,
       the summer outputs, the decisions and the termination tap carry estimates from a floorplan sketch.
     - ``benches/junction_tb.sp``: 0.0495 fF of junction a fin at tt beside 0.011 fF of overlap (schematic).
       Every block figure and the lane were rerun: the VGA's least bandwidth fell from 42.8 to 15.4 GHz at ss
       (``vga_ac``), and the slicer, the clock buffer and the deserialiser were resized (``doc/failures.rst``).
   * - R20
     - The deserialiser's word registers race its shift registers, and its words sit on one-fin dynamic nodes,
       so with doubled wire loads 89 of 352 bits were wrong at ss.
     - serious
     - A hand-written hierarchy with the load enable decoded a cycle early and static word latches.
     - ``benches/deserializer_tb.sp`` at every corner and with doubled wire loads, and the ``lane`` bench with
       doubled wire loads at tt and ss (schematic, figures in the README).
   * - R21
     - Reset is released near a clock edge, which moves the word latency.
     - serious
     - A two-flop reset synchroniser on the deserialiser's own clock.
     - ``benches/deserializer_tb.sp``: three copies with reset released 15, 35 and 105 ps after a clock source
       edge. At ss, with and without doubled wire loads, the copies left reset on different clock edges and
       kept the same word latency (schematic). At tt and ff all three left on the same edge, so the case is
       not exercised there.
   * - R22
     - The CTLE's bank plates settle in 48 ns (69 ns at ss), longer than the lane.
     - serious
     - Each bank bit has clamp devices that tie its plates to ground when the bit is on, and none when it is
       off.
     - A transient of the CTLE started from initial conditions, run outside the committed benches: the plates
       settle within 1 mV in 1.0 ns at tt, 1.8 ns at ss and 0.55 ns at ff, inside the lane's 2.4 ns lead-in,
       and the top code's boost at 7 GHz rose by 0.1 to 0.2 dB (schematic). The lane at every corner in the
       sign-off run starts from the same initial conditions.
   * - R23
     - The quad's gates are AC grounds and the cards model no gate resistance, so RE only costs bandwidth.
     - serious
     - The quad's finger plan (16 fingers of 12 fins, one gate contact) gives an estimated 11 ohm at each
       gate. ``vga_split`` sweeps the split at that rg and at rg·gm of 0.25, 1 and 4, with and without RE.
       RE flattens the bandwidth only at rg·gm = 4, and costs bandwidth at every split at the plan's rg, so
       the quad carries no RE.
     - ``vga_split`` at tt and ss (schematic, table and plot in the README). This departs from the
       specification's description of the VGA and stands in ``signoff/pending``.
   * - R24
     - Under a fixed reference current the VGA's control step follows the resistor spread.
     - moderate
     - The trained gain code is held at least 4 codes from either end of its range at every corner.
     - ``lane`` and ``model`` benches in the sign-off run of commit 29778dc: the trained gain code sits 23
       codes from the nearer end at tt, 26 at ss and 29 at ff (model, on a characterisation of the schematics).
   * - R25
     - The model is linear, and nothing shows that the path is linear where it is trained.
     - moderate
     - The characterisation measures the path's 1 dB compression at each corner and at the trained gain code,
       and the gain loop's target holds the data level inside it.
     - ``lane`` and ``model`` benches in the sign-off run of commit 29778dc: trained level 80.7, 79.3 and
       74.5 mV against compression at 104.0, 97.9 and 104.8 mV at tt, ss and ff (model level, schematic
       compression). The
       model also carries the path's DC transfer, which it measures at every gain code.
   * - R26
     - Figures were quoted from decks hard-wired to the tt model file, the lane reported wall time, and the
       headroom bench drove less than the lane.
     - moderate
     - Every design deck is a bench of ``signoff/hesvar.toml`` that no row reads, and ``make blocks`` runs it
       at tt, ss and ff through ``signoff sim`` (R42). The lane reports ngspice's CPU time from
       ``getrusage``. ``ctle_headroom`` drives the lane's DC pad level.
     - ``make blocks``. The lane prints ``ngspice_cpu_seconds``.
   * - R27
     - The sign-off decks' measurements had no tests, a missing column could drop a figure, and the eye centre
       could not show late sampling.
     - moderate
     - The decks' measurements run in ``benches/deck_measure.py`` after each run and fail on a missing or
       garbled input. The eye centre is where the eye height falls to half its best.
     - ``tests/test_signoff_decks.py`` on known-answer decks in ``tests/cases/signoff_decks/`` (25 ohm a side
       gives 9.54 dB, unequal bandwidths and minima in both orders) and ``tests/test_lane_measure.py``.

Review of the trained slice
---------------------------

The slice with its logic, model, mismatch bench, h1 loop bench and margins was reviewed by reading its
circuits, benches, logic, model and documents, with short runs of single blocks at ss, the logic bench with
planted mode changes, the AMI model in pyibis-ami on channels that the project had not used, and one whole
sign-off run on a clean clone. Every finding is repaired below, the logic and the model first, then the
circuits, the benches and the documents.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - GetWave started a new logic from reset, so its output was zero for 65,536 bits and it reached mission
       mode only after about 4.7 million, while Init reported trained codes.
     - serious
     - Init keeps the logic that it trained, and GetWave goes on from it in mission mode with the words that
       were inside the deserialiser's latency. ``Ignore_Bits`` is 64. Init's status is ``converged`` only in
       mission mode with the checker locked, ``not_converged`` with the state and cause in the message
       otherwise, and ``lms_words`` is given only in mission mode.
     - ``tests/test_ami.py`` in pyibis-ami on the synthetic characterisation: Init trains 160,000 words on the
       reference channel, and 4,096 bits of GetWave start at Init's codes, give every bit its sign from
       ``Ignore_Bits`` after the channel's flight time on, read Init's eye within 10 % and relock. On a
       channel 1.6 times as long Init trains to mission mode (boost 7, gain 15, h1 20, h2 6, eye 108.0 mV).
       Training stopped in the sweep and after a final-LMS time-out gives ``not_converged`` with the state
       (model).
   * - R31
     - A dead path in mission mode left the state at 7 and ``failed`` at 0, ran the codes from gain 20, h1 10,
       h2 -1 to gain 63, h1 23, h2 -14, and counted a 3.2 Mbit outage as 15 errors.
     - serious
     - A loss-of-signal test on the decisions (R43) freezes every loop at the end of the first window without
       signal, sets the sticky ``signal_lost`` and ``lock_lost`` bits in LINK, and the loops resume once a
       window shows the signal and the checker has relocked. Words in mission mode while the checker is out
       of lock are counted in UNLOCKED_WORDS.
     - ``logic`` bench, cases ``outage_dead_no_offset``, ``outage_offset_above_h1`` and
       ``outage_mission_lms_off``: 100,000 words of dead path in mission mode move no code by more than 2 LSB,
       the outage shows as about 100,000 unlocked words, and every code is within 3 LSB of its earlier value
       20,000 words after the signal returns. ``bringup_without_link_events``: an ordinary bring-up with
       noise and 50,000 mission words raises no event (model core).
   * - R35
     - After mission mode and a restart that failed calibration, the failed state kept gain 12 and h1 8.
     - serious
     - Entering the reset state re-initialises the loops, and a failure in the reset state or in offset
       calibration mutes the path whatever ran before.
     - ``logic`` bench, case ``restart_into_calibration_failure``: failed on calibration with the slicer named
       and gain, h1 and h2 at 0 after a restart from mission mode (model core).
   * - R36
     - No bench case restarted, entered or left manual mode, switched mission LMS, fired the reset,
       calibration or eye time-outs, an APB error or a loss of lock, so a sequencer that ignored restart
       or swapped two time-out causes passed all 12 cases.
     - moderate
     - Cases for each, 31 in all (the case table in the README).
     - ``logic`` bench, and ``tests/test_logic_bench_checks.py``, which applies three deliberate slips to
       copies of the logic and the model core: a restart that is ignored misses six ``restart_from_*`` cases and
       ``restart_into_calibration_failure``, swapped calibration and eye time-out causes miss
       ``calibration_timeout`` and ``eye_timeout``, and error decisions one stream position late against
       their data decisions fail offset calibration in 26 cases.
   * - R37
     - The characterisation wrote no deserialiser latency, so training took 0 words against the lane's
       46.7 UI.
     - moderate
     - The characterisation measures the latency at its own corner in a transient of the deserialiser on the
       clock buffer, fed by the four slicers, and writes ``latency_bits``, which the C++ model now requires.
       Training delays the words by the whole words between the end of a word and the wclk edge that takes it,
       one word for 33 to 64 bits. The earlier conversion, ``ceil(latency_bits / 32)``, would have added a
       word, because the model already applies each word's codes to the whole next word.
     - ``benches/characterise.py`` at tt, ss and ff: 46.65, 46.93 and 46.49 UI, 47 bits at every corner
       (schematic), and in every ``model`` and ``lane`` bench of the sign-off run. ``tests/test_characterise.py``
       on synthetic waves with known latencies. In the sign-off run of commit 29778dc every ``model`` and ``lane`` bench wrote 47 bits,
       and 48 at ss with doubled wires, and training moved h1 by one code at tt and the gain and h1 by one code at
       ss against the run of commit ead5827 (README, Results).
   * - R40
     - The model's phase scans re-assigned the bit under test 15 ps before the chosen instant, so its window
       ended 9 to 16 ps before the clock edge, and the h1 feedback's settling was not carried.
     - moderate
     - A phase scan holds the bits of its middle phase for up to one UI each way (``hesvar_eye --scan-ps``
       and ``benches/margin_scan.py``). The h1 settling is not carried in the model; the part of the h1 step
       still unsettled at each sampling offset, from ``dfe_loop``, stands for it, and the model's scan is not
       read earlier than the offset where the tap is within 10 %. The lane reads its eye and eye centre at each
       slicer's characterised sampling instant as well as at its clock crossing.
     - ``tests/test_model_core.py``: a scan of the flat case across the old re-assignment point follows the
       held bit's straight-line pulse. ``tests/test_lane_measure.py`` and ``tests/test_margin_scan.py`` on
       known eyes. Sign-off run of commit 29778dc: read at the same
       instant, the lane's eye centre lies 0.13 to 0.65 ps after the model's at tt, ss and ff, and the margin
       scan reaches past the clock edge (schematic lane, model; README, Results and Margins).
   * - R43
     - A loss-of-signal test on the loops' own level cannot fire: an offset beyond h1 leaves dLev0 at its old
       value, a sustained 1010 pattern lets the taps climb to meet the levels, and with mission LMS off the
       levels never move.
     - serious
     - The test counts the data bits equal to the bit two before over each window of 64 words (about 50 % on
       live data, 100 % for both dead patterns) and fires above 90 %. It runs in mission mode only.
     - ``logic`` bench, the three ``outage_*`` cases, one for each dead pattern and one with mission LMS off.
   * - R44
     - Error decisions retimed alone would pair each error bit with the wrong data bit.
     - moderate
     - The model core keeps ``data[i]`` and ``err[i]`` on one bit, and the deserialiser retimes the data
       decisions in the same latch as the error decisions (R28). The lane pairs each ``err[i]`` with the error
       slicer's own decision for the bit that ``data[i]`` holds, through the data words' alignment.
     - ``tests/test_logic_bench_checks.py``: error decisions one stream position late fail 26 of the 31
       cases of the logic bench. ``tests/test_lane_measure.py``: an err stream one position late gives 136
       mismatches on a synthetic lane. ``lane``: ``err_mismatches`` 0 of 352 at every corner in the
       sign-off run of commit 19d2ffa (schematic).
   * - R45
     - 14,490 CPU seconds on 2 cores do not fit CI's 120 minutes.
     - moderate
     - The budget is 13,000 CPU seconds, the doubled-wire lane runs in sign-off at ss only, and the lanes at
       tt and ff with doubled wires run in ``make margins``.
     - The sign-off run of commit 29778dc on a clean clone: 2,010 s and 7,975 CPU seconds on 8 cores, of which
       the four lanes took 5,620, with two other lanes on the machine for part of it; a second clean-clone run,
       of commit 5b78759, alone on the machine: 1,779 s and 7,151 CPU seconds (README, Documents).

The circuit and bench findings:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - An error decision near its threshold resolved after the deserialiser's capture edge, about 97 ps
       after its slicer's clock at ss, so it was taken with the previous bit.
     - serious
     - Every decision passes a retiming latch on its own half's buffered clock, which shuts one 7 GHz cycle
       after the slicer's edge, and the data decisions pass the same latch (R44). The error slicer's latch
       clears qb with 24 fins in place of the data slicer's 6, because a short StrongARM pulse near the
       threshold set q but could not clear qb, and the keepers then held the last bit's decision.
     - ``deserializer_tb``: the latch's setup and hold from a probe that moves one decision 1.5 ps a cycle
       across the clock edge (setup 14.1, 22.8 and 10.8 ps at tt, ss and ff, 30.5 ps at ss with doubled wires; hold -10.8, -12.4, -7.9 and -16.7 ps), and the deserialiser's windows less them (setup window 23.9, 19.8, 24.4 and 14.7 ps, hold window 8.3, 4.0, 8.8 and 5.2 ps), no
       word error, latency 48.69, 48.97, 48.52 and 49.20 UI. ``slicer_tb``, error case at code -41 with 0.1 to 1 mV either side
       of the threshold: at tt every decision is valid within 68 ps, 44 ps before the capture edge less 30.5 ps of setup; at ss every decision but the one 0.1 mV above the threshold is valid within 97 ps, and that one changes only in the next evaluation (182 ps); at ff the first evaluation of 0.1 to 0.3 mV above is right at the capture edge, but the next one of the same input decides the other way, so the deck reads those decisions as never valid (``signoff/pending``). ``lane``: ``err_mismatches`` 0 of 352 at tt, ss and ff and at ss with doubled wires, windows at the retiming stage
       less 30.5 ps of setup 51.5, 63.7 and 77.0 ps of setup and 7.3, 10.0 and 5.5 ps of hold at tt, ss and ff (schematic, the sign-off run of commit 19d2ffa).
   * - R29
     - At ss and the ripple trough the VGA's tail had 97 to 120 mV of drain voltage against a saturation
       voltage of 172 to 180 mV, so the ripple moved the gain.
     - serious
     - The tail is mirrored at 1.25 uA a fin (16-fin diode, 1040-fin tail, 1.3 mA), where its saturation
       voltage is about 0.10 V, and the CTLE's loads fall from 275 to 260 ohm to lift its output level.
     - Project rows ``ctle_trough_tail_saturation``, ``vga_trough_tail_saturation`` and
       ``summer_trough_tail_saturation`` on ``vga_ac`` at ss and 0.650 V: CTLE 37.8 mV, VGA 10.7 mV and summers 45.5 mV (23.5 mV for the VGA at 0.665 V, 11.6 mV at 0.650 V and 0 C), against -83.3 mV for the VGA before (schematic, the sign-off run of commit 19d2ffa).
   * - R32
     - ``slicer_offset`` measured at gain codes from an older run.
     - serious
     - The bench characterises and trains at its own corner, as the ``model`` bench does, and measures at the
       trained boost, gain and taps, which it prints.
     - ``slicer_offset`` at tt, ss and ff: 4.1 mV at tt and 6.0 mV at ss at the trained codes, no calibration failure; at ff the bench stopped at seed 3, whose pad-to-summer gain at the trained codes was 0.0146, and the row stands in ``signoff/pending`` (the sign-off run of commit 19d2ffa); ``tests/test_slicer_offset.py`` on missing and
       garbled codes files.
   * - R33
     - ``dfe_loop`` drove the VGA from B-sources, ``slicer_offset`` clocked its slicers from a pulse source,
       and ``vga_ac``, ``return_loss`` and ``ctle_headroom`` took ideal 20 uA sources in place of the bias
       block.
     - moderate
     - ``dfe_loop`` drives the pads from the bench's driver through the termination, the CTLE and the VGA;
       ``slicer_offset`` clocks its slicers through the clock buffer from the lane's clock source; the three
       decks bias every block from the bias block with the bench's 50 uA reference.
     - The same rows as before, all met in the sign-off run of commit 19d2ffa: ``h1_margin`` 21.9, 5.8 and 32.0 ps, ``ctle_tail_headroom`` 152, 143 and 147 mV, ``return_loss`` 13.3, 10.7 and 14.4 dB at tt, ss and ff, ``vga_bandwidth`` 15.4 GHz at ss.
   * - R34
     - From the lane's initial conditions the error threshold took some 20 ns to settle.
     - moderate
     - The lane's levels deck solves every block but the slicers and the deserialiser with the lane's codes,
       and every such node starts at its level and is held there for the first 0.1 ns. The lane prints
       ``ref_drift_lsb``. That showed the thresholds following the supply ripple by 5 to 7 LSB, so the
       ref_dac's cells now sit under cascodes biased from its input current and the bias block holds its
       mirror with a loop and cascodes its outputs.
     - ``lane``: ``ref_drift_lsb`` 0.32, 0.36 and 0.38 LSB at tt, ss and ff and 0.29 at ss with doubled wires, of which 0.24, 0.29 and 0.23 LSB follow the ripple, against 6.85 and 5.08 LSB at tt and ss before the cascodes (lane runs of the working tree above commit dbf82dc) against the project row's 0.25, which stands in
       ``signoff/pending`` with its attempts. ``ref_dac_tb``, supply-ripple case: 0.16, 0.22 and 0.17 LSB at tt, ss and ff for a ref_dac on the bias block, on the first cascoded design (``signoff sim`` of the working tree above commit dbf82dc).
   * - R38
     - ``dfe_loop`` held gain code 22, which at ss with the passives low could not overcome full-scale h1.
     - moderate
     - The deck chooses the lowest code, in steps of 4, that puts 80 mV on both summers at the driver's full
       swing, and raises it while the first run does not decide with the pattern.
     - ``dfe_loop`` rows ``h1_margin`` and ``h1_margin_cold``: 21.9, 5.8 and 32.0 ps at tt, ss and ff and 9.7 ps at ss and 0 C at gain codes 16, 20, 28 and 8 (the sign-off run of commit 19d2ffa). At ss with doubled wires
       -2.37 ps at full-scale h1 and +0.62 ps at the trained h1 of 15; at ss devices with the passives
       20 % low 11.81 ps at code 63 (one-off run of the generated deck with res_scale and cap_scale at 0.8,
       outside the committed benches). Schematic, ``signoff sim`` on the working tree above commit dbf82dc.
   * - R39
     - The VGA's alpha was the bipolar formula with rg in place of rb, and the split sweep compared the arms
       at equal control steps, so at unequal gains.
     - moderate
     - Alpha is derived for the FinFET quad with a fixed share of the gate capacitance, and ``vga_split``
       compares the arms at equal gain with the RE arm's control common mode raised by I·RE.
     - ``vga_split`` at tt and ss (README, VGA and its degeneration): at equal gain RE lowers the least
       bandwidth over the span by 1.7 GHz at both corners, needs a 1.35 times larger control step, and adds
       0.13 to 0.18 dB of compression at 50 mV. The quad carries no RE, and the departure stands in
       ``signoff/pending``.
   * - R41
     - Figures in the documents came from older runs or named none.
     - moderate
     - The README's results, margins and block tables were rewritten from the sign-off run of commit 19d2ffa,
       ``make margins`` on that commit and the named ``signoff sim`` runs. The review table's deserialiser
       delays and headroom (R17, R18) are now quoted from those runs, the crossed-corner table of earlier
       circuits was removed, and the failure note that called a met row open was corrected. Figures from
       earlier runs that were not repeated name their run or commit.
     - The rewrite itself; no separate check compares the documents with the runs.
   * - R42
     - A garbled deserialiser delay passed, CI rewrote the committed channel with unpinned packages, and a
       project script re-created the sign-off command's deck header.
     - moderate
     - ``deserializer_delay.py`` rejects non-finite samples. ``make channel`` writes into ``build/channel``
       and checks read the committed files; the packages are pinned in ``requirements.txt`` and
       ``constraints.txt``. The design decks are benches in ``signoff/hesvar.toml`` that no row reads, and
       ``make blocks``, ``crossed`` and ``margins`` run them through ``signoff sim``; ``benches/run_deck.py``
       is gone. The passive crossings, which ``signoff sim`` refuses for decks that do not use the spread
       themselves, stand in ``signoff/pending`` (R53).
     - ``tests/test_deserializer_delay.py`` (NaN and inf fail), ``tests/test_channel.py`` (the committed
       channel against its generator).
   * - R46
     - At ff one seed of the mismatch bench (seed 3) leaves the path from the pads to the summer with a gain of
       0.0146 at the trained codes: the bias block's master pair, two 10-fin devices in weak inversion at
       0 C, moves every block's current together by 18 % sigma (40 draws of the bias block alone, schematic).
     - serious
     - Not repaired. Stacked master devices (two and three high) lower the common part to 11 and 8 %, but each
       left operating points of the characterisation or of the bench's seeds without a solution, with and
       without ``.option noopiter`` and a nodeset on the reference (``doc/failures.rst``).
     - ``slicer_offset`` at ff, which stopped at seed 3 until each seed ran at its own gain code (R50); in
       the sign-off run of commit a98355e seed 3 at ff is measured at gain code 63. The master itself is
       unchanged.
   * - R47
     - The logic's flow costs about 3,400 to 3,800 CPU seconds a run against the 1,100 budgeted, so the flow
       and its layout fault would take a whole sign-off run to about 19,000 CPU seconds.
     - serious
     - Partly at first: the layout fault ran with ``signoff run --release`` only. R59 moved it into every
       run, judged after clock-tree synthesis, on a lean logic. Detailed routing of the 12,410 cells takes 2,450 to 2,700 CPU seconds, and utilisation and
       untimed placement did not shorten it (``doc/failures.rst``). The run is still over its budget.
     - The sign-off run of commit 9f8953b: the flow took 3,794 CPU seconds, and the whole run 15,608, over the
       budget (README, Documents). For the run of commit a98355e see R59.
   * - R48
     - ``signal_detect``'s count of repeated bits over the input word and its window compare take about
       2.2 ns of the 2.286 ns period at the slow corner, and missed by 18 ps before repair at global routing.
     - moderate
     - The flow repairs setup to a 30 ps margin. Since R59 ``signal_detect`` counts 8 samples a word, which
       shortens the path.
     - ``flow`` bench in the sign-off run of commit 9f8953b: 0.190 ns of setup slack at the slow corner; in
       the run of commit a98355e 0.542 ns (routed layout).

Review of the completed slice
-----------------------------

The completed slice (flow, fourth fault, datasheet, kit, and the repairs of R28 to R48) was reviewed by
reading every changed circuit, bench, module and document, by short runs of single blocks at one corner, by
the kit in pyibis-ami, and by a whole sign-off run on a clean clone. One further reading of the repairs added
R62 to R66. The logic, budget and fault findings are repaired here, and R53 in its wording only. The other
circuit, kit and document findings (R49, R51, R52, R54, R60, R61, R64 and R65) are not repaired yet and have
no test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R50
     - The mismatch bench held every drawn die at the nominal die's gain, and one seed without a figure
       ended its corner, so the offset row had no figure at ff.
     - serious
     - Each seed runs at its own gain code, the code at which its pad-to-summer gain over its own ref_dac
       step comes nearest the nominal die's at the trained code. A seed that cannot be measured is counted
       in ``seeds`` and ``unmeasured_seeds``, ``offset_max_mv`` is then not printed, so the row fails at that
       corner, and the corner goes on. Each decision is read from the strongarm's output difference, and
       two runs give the flip by interpolation, which halves the runs a seed.
     - ``slicer_offset`` in the sign-off run of commit a98355e (schematic): 5.30 mV at tt and 6.81 mV at
       ff, worst of 30 seeds, each at its own gain code (6 to 63 at tt, 8 to 63 at ff), seed 3 at ff measured at
       code 63; at ss seeds 7 and 26 have no figure, so the row is not met there (``signoff/pending``) and the
       28 others give at most 5.67 mV. ``tests/test_slicer_offset.py``: flip readings with known answers in
       both orders, garbled and missing runs, and the summary of an unmeasured seed.
   * - R53
     - The pending row gave the passive crossings an untrue ``tool:`` reason and called them not run. Both
       fail.
     - moderate
     - The row, the README and the datasheet say that both fail.
     - No run of the project's own.
   * - R55
     - A phase length written during its phase broke the phase: SIGNAL_WINDOW = 16 written into a live
       64-word window raised ``signal_lost``, and SWEEP_WORDS = 4096 written 6,000 words into the sweep
       ended in the sweep time-out.
     - serious
     - Every phase, step and window takes its length when it starts (a down-counter loaded at the start),
       and ``signal_detect`` takes its window and the threshold that follows from it at the window's start.
     - ``logic`` bench cases ``reset_words_*``, ``cal_words_*``, ``sweep_words_*``, ``eye_words_*``,
       ``final_words_*``, ``lms_window_*`` (each length written shorter and longer during its own phase) and
       ``signal_window_short_at_20`` and ``_at_40``, all 14 missed by the logic of commit 2132f32 and passed
       now; ``tests/test_logic_bench_checks.py``: the logic with lengths read live misses the two signal
       window and the two sweep cases.
   * - R56
     - Writing CONTROL = 0x10 in mission mode to clear the counts stopped the link (state 0, gain 0).
     - serious
     - Restart and clear move to a write-only COMMAND register (0x8C); CONTROL holds start, manual and
       mission LMS only.
     - ``logic`` bench case ``counts_cleared_in_mission``; the logic with the commands in CONTROL misses it
       and 14 other cases (``tests/test_logic_bench_checks.py``).
   * - R57
     - A restart during the eye search left the search running into the next sweep.
     - moderate
     - The eye search runs only while the sequencer is in its eye-search state, so reset and restart end it.
     - ``logic`` bench case ``restart_in_eye_search``; the logic with the old search misses it
       (``tests/test_logic_bench_checks.py``).
   * - R58
     - The codes' output delay of half a period gave an untrue reason: the error thresholds change every 64
       words in mission mode.
     - minor
     - The codes and status pins are false paths in ``flow/constraints.sdc``, with the reason: the DACs take
       the codes without a clock, and the words left out of every count after a threshold change cover
       their settling; a reader of the status pins outside the slice must synchronise them.
     - Read in the SDC; the ``flow`` and ``flow_early`` benches read the same SDC.
   * - R59
     - The whole run took 15,608 CPU seconds, about 7,800 s on 2 cores, the flow alone 3,794, and the layout
       fault ran only with ``--release``.
     - serious
     - A lean logic: one best record in place of a record for every CTLE code, no reset on registers that a
       phase loads first, loop votes on 8 bits a word, time-outs in units of 16 words (Yosys smoke
       synthesis 6,538 cells against 10,325, 695 flops with asynchronous set and reset against 1,381).
       The flow pads every cell by a site, which cut the router's pin access from about 425 to 40 CPU
       seconds, at a placement density of 0.45. The layout fault is judged after clock-tree synthesis in
       every run (``flow_early``), and the lane runs 392 UI in place of 450.
     - The sign-off run of commit a98355e on a clean clone: the routed flow 2,099 CPU seconds (7,589 cells,
       0 violations, setup slack 0.542 ns), ``word_delay_half_period`` caught in the run at -0.101 ns after
       clock-tree synthesis (234 and 245 CPU seconds clean and patched), and the whole run 14,299 CPU seconds
       in 3,362 s, still over the 13,000 (``signoff/pending``, ``cpu_budget``); the mismatch bench took 3,201
       of them against its 1,650. ``logic`` bench: 47 cases, all passed.
   * - R62
     - A 12,000 CPU second budget could not hold the routed flow and the two short flows.
     - serious
     - The budget stays at 13,000 CPU seconds, with each part measured (README, Documents).
     - The table of parts in the README (Documents), from the sign-off run of commit a98355e: lanes 5,842,
       ``model`` 916, ``slicer_offset`` 3,201, routed flow 2,099, the two short flows 479, the rest about
       1,760, 14,299 in all; the budget is not met.
   * - R63
     - Compare-as-at-least would not have repaired the signal detector, and time-outs derived from the live
       lengths would have brought back the false time-out.
     - serious
     - As R55, and each time-out stays a register of its own, taken when its state starts.
     - ``logic`` bench cases ``signal_window_short_at_20`` and ``_at_40``, and the time-out cases
       ``reset_timeout``, ``calibration_timeout``, ``eye_timeout`` and ``sweep_timeout``, each set below its
       phase's length.
   * - R66
     - Dropping ``-clock_fall`` from the word inputs could not be caught, and the clean flow missed by 18 ps
       at global routing before repair.
     - moderate
     - The planted slip stays the half period added to the word inputs' delays, judged on the flow stopped
       after clock-tree synthesis, where the clean layout passes with margin; the clean layout is judged
       routed.
     - ``logic_early_setup_slack`` on the ``flow_early`` bench in the sign-off run of commit a98355e: 0.526
       ns clean and -0.101 ns in the fault's patched copy, a margin of 0.63 ns between them; the clean
       routed layout gave 0.542 ns.
