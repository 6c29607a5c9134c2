Hesvar receiver slice
=====================

Hesvar is a 14 Gb/s NRZ receiver slice for the SerDes ports of a network-switch chip and its retimer. It is a
pre-layout design on the ASAP7 predictive FinFET models, with low-threshold devices at 0.7 V. The signal
passes from the pads through a 50 ohm termination, a one-stage CTLE and a Gilbert-cell VGA into a half-rate
DFE with two taps. Each half of the DFE has a current-mode summer, a StrongARM data slicer and a StrongARM
error slicer. A deserialiser turns the four 7 Gb/s decision streams into a 32-bit data word and a 32-bit error
word at 437.5 MHz, and its word clock runs the logic.

The logic calibrates the four slicer offsets, chooses the CTLE code, adapts the VGA gain, both taps and the
two data levels by sign-sign LMS, and checks a PRBS7 pattern. It has an APB3 register port. A C++ IBIS-AMI
model of the slice runs the same logic, verilated, and every figure in this document says whether it comes
from that model or from the transistor schematics.

.. code-block:: text

    driver 800 mVppd -- channel 35 cm, AC-coupled -- padp/padn
                                                        |
    rx_term -- ctle -- vga --+-- dfe_summer even -- data and error slicers -- ck0   --+
    (pad, 2 x 50 ohm,        |                                                        +-- deserializer -- data[31:0], err[31:0], wclk --> rx_logic
     40 % tap)               +-- dfe_summer odd  -- data and error slicers -- ck180 --+
                                                                     codes <--------------------------------------------------- rx_logic
    clock_buffer: ck0, ck180 from the 7 GHz clock at ckp/ckn     bias: 20 uA to every block from the 50 uA at iref
    tap_dac x 2 (h1, h2), ref_dac x 4, vga_dac

.. list-table:: Blocks
   :header-rows: 1
   :widths: 14 86

   * - block
     - function
   * - rx_term
     - 200 fF pad per side, 30 + 20 ohm per side to a common mode set by a replica of the CTLE's input device.
       The CTLE takes its input from the 40 % tap.
   * - ctle
     - differential pair with split tails, 700 ohm between the sources, a 3-bit switched capacitor bank
       whose plates are clamped to ground while a bit is on, 260 ohm loads
   * - vga
     - Gilbert cell with a 200-fin signal pair on a 1040-fin tail, a quad of 192 fins a device with its
       estimated gate resistance at each gate, 190 ohm loads
   * - vga_dac
     - 6-bit gain code to the quad's control voltages, common mode from a replica of the quad
   * - dfe_summer
     - main pair, signed h1 and h2 tap pairs, 200 ohm loads, one for each half
   * - tap_dac
     - sign-magnitude current DAC with a 10 uA step, one for each tap, feeding both halves
   * - slicer
     - StrongARM with a threshold pair, buffered set and clear drivers with keepers
   * - ref_dac
     - 8-bit two's-complement threshold, 1.7 to 1.9 mV a code at the slicer input, one for each slicer
   * - clock_buffer
     - 100 ohm input, AC-coupled self-biased inverters, drivers for the slicers and the deserialiser
   * - deserializer
     - a retiming latch for each decision on its own half's clock, C2MOS shift registers, static word
       latches, a divide-by-16 Johnson counter and a two-flop reset synchroniser
   * - bias
     - the 50 uA reference mirrored into 20 uA for each block, with a loop that holds the mirror's drain
   * - rx_logic
     - sequencer, offset calibration, LMS loops, PRBS7 checker, loss-of-signal test and registers, on wclk

Pins
----

The analog lane and the logic are separate levels. The lane's code inputs are driven by the logic's code
outputs, and the logic takes the lane's ``data``, ``err`` and ``wclk``.

.. list-table:: Lane pins
   :header-rows: 1
   :widths: 18 8 20 54

   * - name
     - direction
     - type, domain
     - description
   * - padp, padn
     - in
     - analog, differential
     - receiver input behind a 200 fF pad per side, terminated in 50 ohm per side. The line is AC-coupled
       outside the slice (100 nF per side in the testbench).
   * - ckp, ckn
     - in
     - clock, differential, 7 GHz
     - half-rate clock into 100 ohm, AC-coupled inside. The rising edge of ``ckp`` gives ck0, which clocks
       the even half, and its falling edge gives ck180, which clocks the odd half.
   * - iref
     - in
     - analog current
     - 50 uA reference current into the pin, taken by a diode-connected nmos to vss
   * - rstn
     - in
     - digital, asynchronous
     - deserialiser reset, active low, synchronised to the deserialiser's own clock by two flops
   * - boost[2:0]
     - in
     - digital, static
     - CTLE boost code
   * - gain[5:0]
     - in
     - digital, static
     - VGA gain code
   * - h1[5:0], h2[5:0]
     - in
     - digital, static
     - tap codes, sign-magnitude (bit 5 negative). A positive code subtracts its level times the previous
       decision.
   * - refde[7:0], refdo[7:0], refee[7:0], refeo[7:0]
     - in
     - digital, static
     - thresholds of the data even, data odd, error even and error odd slicers, two's complement
   * - data[31:0]
     - out
     - digital, wclk
     - data decisions. Bit 0 is the earliest and the even bits come from the even half. The word changes on
       the falling edge of wclk.
   * - err[31:0]
     - out
     - digital, wclk
     - error decisions, aligned with ``data`` so that ``err[i]`` belongs to the bit in ``data[i]``
   * - wclk
     - out
     - clock, 437.5 MHz
     - word clock, the 7 GHz clock divided by 16
   * - vdd, vss
     - supply
     - 0.7 V
     - supply and ground of the lane

Note that in the testbench netlist the ``err`` word stays inside ``rx_lane``, because ngspice loses the
supply of a subcircuit call with more than 100 nodes. The testbench probes it there.

.. list-table:: Logic ports
   :header-rows: 1
   :widths: 18 8 20 54

   * - name
     - direction
     - type, domain
     - description
   * - wclk
     - in
     - clock, 437.5 MHz
     - word clock from the deserialiser, the logic's only clock
   * - rst_n
     - in
     - digital, asynchronous
     - reset, active low, asserted at once and released through two flops
   * - psel, penable, pwrite
     - in
     - APB3, wclk
     - register port control
   * - paddr[7:0]
     - in
     - APB3, wclk
     - byte address of a 32-bit register
   * - pwdata[31:0]
     - in
     - APB3, wclk
     - write data
   * - prdata[31:0]
     - out
     - APB3, wclk
     - read data, taken in the setup phase
   * - pready
     - out
     - APB3, wclk
     - always 1 (no wait states)
   * - pslverr
     - out
     - APB3, wclk
     - asserted in the access phase of an unmapped or misaligned address
   * - data[31:0], err[31:0]
     - in
     - digital, wclk
     - the deserialiser's words, registered on the rising edge of wclk
   * - boost[2:0], gain[5:0], h1[5:0], h2[5:0]
     - out
     - digital, wclk
     - codes to the CTLE, VGA and tap DACs, registered
   * - ref_data_even[7:0], ref_data_odd[7:0], ref_error_even[7:0], ref_error_odd[7:0]
     - out
     - digital, wclk
     - thresholds to the ref_dacs, two's complement, registered
   * - locked
     - out
     - digital, wclk
     - PRBS7 checker in lock
   * - failed
     - out
     - digital, wclk
     - sequencer in the failed state
   * - state[3:0]
     - out
     - digital, wclk
     - sequencer state, as STATUS[3:0]

Registers
---------

The register port is APB3 on ``wclk`` with no wait states. Addresses are byte addresses of 32-bit
registers. A read or write of an address that is not in the table, or that is not a multiple of 4, completes
with ``pslverr`` asserted. A write to a read-only register completes without ``pslverr`` and is ignored.
Threshold codes and levels are in LSB of the ref_dac, and ``h1`` and ``h2`` read in the sign-magnitude
format of their ports. Bits outside a register's fields read 0. The lengths in 0x24 to 0x34 are 16-bit
fields in bits [15:0], and the time-outs in 0x38 to 0x4C are 13-bit fields in bits [12:0], in units of 16
words. A time-out of 0 never fires.

The registers may be written at any time. Each phase, step and window length is taken when its phase, step
or window starts, so that a length written during a phase acts from the next one: WINDOW[31:16] for the
reset state, CAL_WORDS for each step of offset calibration, SWEEP_WORDS and COARSE_WORDS for the LMS at each
CTLE code, EYE_WORDS for each step of the eye search, FINAL_WORDS, WINDOW[15:0] and GAIN_LOOP[23:16] for the
loops' windows, and SIGNAL_WINDOW. Each time-out is taken when its state starts and can be set below its
state's length. The commands sit in COMMAND, apart from the levels in CONTROL, so that clearing the counts
in mission mode leaves the link running.

.. list-table:: Register map
   :header-rows: 1
   :widths: 8 14 7 13 58

   * - address
     - name
     - access
     - reset
     - fields
   * - 0x00
     - CONTROL
     - RW
     - 0x0000_0005
     - [0] start, 1 runs the bring-up and 0 holds the sequencer idle. [1] manual, codes come from
       MANUAL_CODES and MANUAL_REFS and the sequencer is held idle. [2] mission_lms, the loops keep
       running in mission mode.
   * - 0x04
     - STATUS
     - RO
     - 0x0000_0000
     - [3:0] sequencer state. [4] PRBS7 lock. [5] failed. [6] (dLev1 + dLev0)/2 within the dead band of
       the target. [7] loops frozen by a loss of signal. [10:8] failure cause. [15:12] slicers that failed
       calibration (bit 12 data even, 13 data odd, 14 error even, 15 error odd). [18:16] CTLE code set by
       the sequencer.
   * - 0x08
     - CODES
     - RO
     - 0x0000_0000
     - codes on the ports. [2:0] boost, [13:8] gain, [21:16] h1, [29:24] h2.
   * - 0x0C
     - REFS
     - RO
     - 0x0000_0000
     - thresholds on the ports. [7:0] data even, [15:8] data odd, [23:16] error even, [31:24] error odd.
   * - 0x10
     - MANUAL_CODES
     - RW
     - 0x0000_0000
     - codes used while CONTROL[1] is set, laid out as CODES. Bits outside the fields are not written.
   * - 0x14
     - MANUAL_REFS
     - RW
     - 0x0000_0000
     - thresholds used while CONTROL[1] is set, laid out as REFS
   * - 0x18
     - STEPS
     - RW
     - 0x0026_0506
     - LMS steps as shifts, one step being 2^shift/256 of a code (shift 0 to 8). [3:0] levels coarse,
       [7:4] levels fine, [11:8] taps coarse, [15:12] taps fine, [19:16] gain coarse, [23:20] gain fine.
   * - 0x1C
     - GAIN_LOOP
     - RW
     - 0x2010_0228
     - [7:0] target for (dLev1 + dLev0)/2 (40). [11:8] dead band (2). [23:16] words between gain updates
       (16). [29:24] gain code at the start of the sweep (32).
   * - 0x20
     - WINDOW
     - RW
     - 0x0010_0840
     - [7:0] words between changes of the error slicers' level (64). [15:8] words left out of every count
       after a threshold change (8). [31:16] words in the reset state (16).
   * - 0x24
     - CAL_WORDS
     - RW
     - 256
     - words in each step of offset calibration and in its check
   * - 0x28
     - SWEEP_WORDS
     - RW
     - 12,288
     - LMS words at each CTLE code
   * - 0x2C
     - COARSE_WORDS
     - RW
     - 2,048
     - words of coarse steps at the start of each CTLE code
   * - 0x30
     - EYE_WORDS
     - RW
     - 256
     - words in each of the 6 steps of the eye search
   * - 0x34
     - FINAL_WORDS
     - RW
     - 32,768
     - least number of LMS words at the chosen code
   * - 0x38
     - TIMEOUT_RESET
     - RW
     - 16
     - time-out of the reset state (256 words)
   * - 0x3C
     - TIMEOUT_CAL
     - RW
     - 288
     - time-out of offset calibration (4,608 words)
   * - 0x40
     - TIMEOUT_SWEEP
     - RW
     - 1,536
     - time-out of LMS at one CTLE code (24,576 words)
   * - 0x44
     - TIMEOUT_EYE
     - RW
     - 192
     - time-out of the eye search at one CTLE code (3,072 words)
   * - 0x48
     - TIMEOUT_FINAL
     - RW
     - 4,096
     - time-out of the final LMS, which ends only once the level is within the dead band (65,536 words)
   * - 0x4C
     - TIMEOUT_LOCK
     - RW
     - 256
     - time-out of the wait for PRBS7 lock (4,096 words)
   * - 0x50
     - ERROR_COUNT
     - RO
     - 0
     - bit errors counted by the PRBS7 checker in mission mode while it is locked, saturating
   * - 0x54
     - WORD_COUNT
     - RO
     - 0
     - words checked in mission mode while the checker is locked, saturating
   * - 0x58
     - LEVELS
     - RO
     - 0x0000_0000
     - [6:0] dLev1. [14:8] dLev0. [23:16] error slicers' offset from their trims. [31:24] data slicers'
       offset from their trims, (dLev1 - dLev0)/2.
   * - 0x5C
     - TRIMS
     - RO
     - 0x0000_0000
     - calibrated trims. [7:0] data even, [15:8] data odd, [23:16] error even, [31:24] error odd.
   * - 0x60 to 0x7C
     - CODE_RECORD0 to 7
     - RO
     - 0x0000_0000
     - one register for each CTLE code, written at the end of its eye search. [7:0] inner eye edge
       (two's complement).
   * - 0x80
     - LINK
     - RW1C
     - 0x0000_0000
     - [0] signal_lost, a window in mission mode showed no signal (sticky). [1] lock_lost, the PRBS7
       checker lost lock in mission mode (sticky). Writing 1 clears a sticky bit. [8] loops frozen now
       (read only). [9] the last window showed no signal (read only).
   * - 0x84
     - SIGNAL_WINDOW
     - RW
     - 64
     - [15:0] words in each window of the loss-of-signal test (0 disables the test)
   * - 0x88
     - UNLOCKED_WORDS
     - RO
     - 0
     - words in mission mode while the checker is out of lock, saturating
   * - 0x8C
     - COMMAND
     - WO
     - 0x0000_0000
     - [0] writing 1 starts the bring-up again from the reset state. [1] writing 1 clears ERROR_COUNT,
       WORD_COUNT and UNLOCKED_WORDS. Reads 0. A command acts on the word after its write.

.. list-table:: Sequencer states (STATUS[3:0] and the ``state`` port)
   :header-rows: 1
   :widths: 8 30 62

   * - state
     - name
     - codes driven
   * - 0
     - idle
     - all zero
   * - 1
     - reset
     - all zero, for WINDOW[31:16] words
   * - 2
     - offset calibration
     - gain 0 (path muted), taps 0, thresholds from the search
   * - 3
     - sweep, LMS at one CTLE code
     - from the loops
   * - 4
     - sweep, eye search at one CTLE code
     - loops frozen, error thresholds from the search
   * - 5
     - final LMS at the chosen code
     - from the loops
   * - 6
     - wait for PRBS7 lock
     - from the loops
   * - 7
     - mission mode
     - from the loops, which keep running while CONTROL[2] is set
   * - 8
     - failed
     - held, with the path muted after a failure in the reset state or in offset calibration

.. list-table:: Failure causes (STATUS[10:8])
   :header-rows: 1
   :widths: 8 92

   * - cause
     - meaning
   * - 0
     - none
   * - 1
     - offset calibration ended at an end code with a split outside 40 to 60 %, on the slicers in
       STATUS[15:12]
   * - 2
     - time-out in the reset state
   * - 3
     - time-out in offset calibration
   * - 4
     - time-out in LMS at a CTLE code
   * - 5
     - time-out in the eye search
   * - 6
     - time-out in the final LMS (the level did not reach the target's dead band)
   * - 7
     - time-out waiting for PRBS7 lock

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - parameter
     - condition
   * - supply
     - 0.7 V ±5 % (0.665 to 0.735 V), with 30 mVpp of ripple at 100 MHz in every lane run
   * - temperature
     - 0 to 100 C
   * - process
     - tt, ss and ff models of the kit, low-threshold devices
   * - resistors and capacitors
     - ideal, ±20 % over the corners
   * - data rate
     - 14 Gb/s NRZ, one UI is 71.43 ps
   * - clock
     - 7 GHz at ckp/ckn, 400 mVppd open circuit from 50 ohm per side, 20 ps edges
   * - word clock
     - 437.5 MHz (2.286 ns), 32 bits a word
   * - reference current
     - 50 uA into iref
   * - input
     - a driver of 800 mVppd into 100 ohm from 50 ohm per side, with 20 ps edges and a 200 fF pad, over
       the 35 cm reference channel, AC-coupled through 100 nF per side
   * - wiring
     - 0.15 fF on every net, and floorplan estimates at 0.2 fF/um on the nets that cross the slice. The
       stretch case doubles every wire load.
   * - mismatch
     - threshold sigma of 20 mV for one fin, divided by the square root of the fins

Each corner ties the supply, temperature and passives to its process. The specification spreads the
passives over the corners, while the supply and temperature may take any value with each process, so two
crossings of supply and temperature (ss_cold and ff_hot_low_vdd) are run as well.

.. list-table:: Corners
   :header-rows: 1
   :widths: 22 14 14 14 36

   * - corner
     - process
     - supply (V)
     - temperature (C)
     - resistors and capacitors
   * - tt
     - tt
     - 0.700
     - 25
     - nominal
   * - ss
     - ss
     - 0.665
     - 100
     - +20 %
   * - ff
     - ff
     - 0.735
     - 0
     - -20 %
   * - ss_cold
     - ss
     - 0.665
     - 0
     - +20 %
   * - ff_hot_low_vdd
     - ff
     - 0.665
     - 100
     - -20 %

The headroom of the front end is worked at the ripple trough of the ss corner (0.650 V).

With the passives against the devices the slice fails. With ss devices and the passives at -20 % the
bring-up fails, because the top gain code cannot bring the data level to its target, and the final LMS times
out. With ff devices and the passives at +20 % the gain trains to a low code, where one gain step is wider
than the dead band, so the gain code keeps moving in mission mode.

The reference channel is the project's own model of 35 cm of differential board stripline in an FR4-class
dielectric, and no compliance with a standard is claimed. Its differential insertion loss is 14.0 dB at
7 GHz and 0.24 dB at DC, with 2.33 ns of flight time. Its 1-UI pulse response peaks at 0.420 of the pulse
amplitude, with a pre-cursor of 0.040 and post-cursors of 0.185, 0.081 and 0.045.

.. figure:: channel_loss.png
   :width: 80 %

   Insertion loss of the reference channel (``make channel``, scikit-rf model).

Operation
---------

Bring-up
~~~~~~~~

After reset the logic runs the bring-up without any register access. The sequencer holds every code at zero
for 16 words, then offset calibration mutes the path (gain code 0, taps 0) and searches the four thresholds
at once by successive approximation, for an even split of ones and zeros at each slicer, in 8 steps of 256
words and a check of 256 more. Each slicer is sampled on 4 of its 16 bits a word. A slicer whose code ends at either end of its range with a split outside 40 to
60 % fails calibration, and STATUS names it. The trims found here stay in force until the next calibration.

The CTLE sweep then runs LMS at each boost code from 0 to 7, coarse steps first and fine steps after, each
code starting from the values that the previous code reached. After LMS at a code the loops freeze and the
error slicers' threshold is searched downward from dLev1 on data-1 bits in 6 steps of 256 words, which gives
the inner eye edge. Each code's edge is kept in CODE_RECORD0 to 7, and the code with the highest edge is
chosen. The logic keeps the gain, taps and levels of the best edge so far only, and the final LMS starts from
them. It ends once the data level is within the dead band of the target, after at least 32,768 words. The sequencer enters mission mode when the
PRBS7 checker locks.

.. list-table:: Bring-up at the reset values
   :header-rows: 1
   :widths: 70 30

   * - phase
     - words
   * - reset
     - 16
   * - offset calibration, 8 steps and a check of 256 words
     - 2,304
   * - CTLE sweep, 8 codes of 12,288 LMS words and 1,536 eye-search words
     - 110,592
   * - final LMS at the chosen code, at least
     - 32,768
   * - mission mode reached on the model, counted from the release of rst_n
     - 145,702

Training
~~~~~~~~

Each word gives one vote to each loop, the majority of sign(error) times sign(regressor) over those of bits
0, 1, 8, 9, 16, 17, 24 and 25 that the current level applies to. A loop moves at most one step a word, so a
vote over every bit would not move it faster. The error slicers' threshold alternates every 64 words between trim + dLev1,
which applies to data-1 bits, and trim - dLev0, which applies to data-0 bits. The first 8 words after every
threshold change are left out of every count to cover the deserialiser's latency. The data slicers sit at
trim + (dLev1 - dLev0)/2, which removes the offset of the CTLE and VGA that the mute hid from calibration.
The gain loop compares (dLev1 + dLev0)/2 with its target of 40 codes every 16 words and moves only outside a
dead band of 2 LSB, so at the listed corners it does not fight the level loops. The target holds the
trained data level inside the path's 1 dB compression at every corner.

Training converges when the CTLE code equals its final value and every other code's 2,048-word moving
average stays within 2 LSB of its final moving average (``lms_words``, measured on a 250,000-word run). A run
that ends outside mission mode counts as not converged.

.. figure:: training_trace.png
   :width: 90 %

   Every code from reset, trained on the model at tt on the reference channel for 250,000 words (8,000,000
   bits) with the characterised noise and seed 1. The error thresholds are drawn as dLev1 and -dLev0 about
   their calibrated trims. The shaded spans are the eye searches (orange), the final LMS (blue) and mission
   mode (green), and the dotted line marks ``lms_words``. Model on a schematic characterisation, from ``benches/training_trace.py`` on the run of
   ``signoff sim signoff/hesvar.toml model --corner tt`` at commit ee1235f, whose circuits, logic and model
   are those of commit 19d2ffa. The run trained to the codes and eye of the sign-off run of commit 19d2ffa
   at tt.

In that run the sequencer left reset at word 2 (words from the release of ``rst_n``, counted from 0),
entered offset calibration at word 19 and the sweep at word 2,325. Each CTLE code took 13,824 words.

.. list-table:: Codes reached at each CTLE code in the sweep, tt (model, training trace above)
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - boost
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - gain
     - 46
     - 36
     - 30
     - 26
     - 24
     - 22
     - 21
     - 20
   * - h1
     - 25
     - 17
     - 13
     - 10
     - 9
     - 8
     - 7
     - 7
   * - h2
     - 9
     - 6
     - 3
     - 1
     - 0
     - -1
     - -2
     - -2

Boost 5 was chosen. The final LMS ran from word 112,933 to 145,700, the wait for lock took one word and
mission mode began at word 145,702. At the end of the run the codes were boost 5, gain 22, h1 8 and h2 -1,
dLev1 42 and dLev0 40, with trims of -1, -1, -1 and 0 (data even, data odd, error even, error odd), and
``lms_words`` was 114,923. In mission mode h1 moved between 7 and 8, h2 between -1 and 0, dLev1 between 41
and 42 and dLev0 between 39 and 40.

Mission mode
~~~~~~~~~~~~

LMS keeps running in mission mode while CONTROL[2] is set. The PRBS7 checker takes 32 bits a word, seeds
itself from the received bits, and runs free after lock so that each error counts once. ERROR_COUNT counts
errors only while the checker is locked, and UNLOCKED_WORDS counts the words in mission mode while it is
not, so that an outage shows beside the error count.

Loss of signal
~~~~~~~~~~~~~~

In mission mode the logic watches the decisions for a loss of signal. A dead path either decides every bit
alike, where an offset lies beyond the h1 level, or lets h1 sustain a 1010 pattern. Both repeat the bit two
before in every position, while live data repeats it about half the time. Over each window of SIGNAL_WINDOW
words the logic counts which of data bits 0, 1, 8, 9, 16, 17, 24 and 25 equal the bit two before, and a
window in which more than 90 % are equal freezes every loop with its codes held and sets ``signal_lost`` in LINK. The loops resume once a window
shows the signal again and the checker has relocked. The test runs in mission mode only, so the muted path of
calibration, the start of each CTLE code and the gain ramp never trip it. Note that a clock-like 1010 pattern
at the pads is taken for a dead path.

Restart, manual mode and failures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A restart, or leaving manual mode, runs the whole bring-up again from the reset state, and entering the reset
state re-initialises the loops (levels at the target, gain at its start code, taps at 0). In manual mode the
sequencer is idle and every port carries its code from MANUAL_CODES and MANUAL_REFS. A time-out in any state
ends in the failed state with its cause in STATUS[10:8]. A failure in the reset state or in offset
calibration leaves the path muted (gain 0, taps 0, thresholds 0), whatever ran before, and a failure in a
later state holds the codes that it failed at.

Electrical characteristics
--------------------------

Every figure below comes from the transistor schematics or from the C++ model, and each row says which.
Nothing in the analog path is extracted, because the analog blocks are not drawn; only the logic's timing comes from a routed layout. A model figure is taken on a characterisation
of the same schematics at the same corner, made in the same run. ngspice's devices are silent in transient,
so a lane run shows no error rate, only that its compared bits were decided correctly. A rate from the model
is an estimate, and the noise and jitter that it assumes are given with it.

The runs named in the tables are these.

.. list-table:: Runs
   :header-rows: 1
   :widths: 34 66

   * - run
     - what it ran
   * - sign-off run of commit 19d2ffa
     - ``bash .ci/run`` on a clean clone, 8 cores. At each corner the ``lane`` bench characterised every
       block, trained the logic on the model for 250,000 words (8,000,000 bits) from reset on the reference
       channel and ran the transistor lane with the trained codes and clock phase, 450 UI of PRBS7 simulated
       and 352 bits compared after word alignment. It also ran the lane at ss with doubled wire loads, the
       ``model`` bench, the mismatch bench (30 seeds) and the decks ``vga_ac``, ``return_loss``,
       ``ctle_headroom`` and ``dfe_loop``.
   * - sign-off run of commit a98355e
     - ``bash .ci/run`` on a clean clone, 8 cores, on the same circuits with the lean logic and a lane of
       392 UI (320 bits compared). Its lane, model, mismatch, flow and fault figures are quoted where they
       are named; the tables that name the run of commit 19d2ffa are from that run.
   * - sign-off run of commit 9f8953b
     - ``bash .ci/run`` on a clean clone, 8 cores, on the same circuits: it reproduced the lane, model,
       ``dfe_loop`` and ``vga_ac`` figures of the run of commit 19d2ffa that were compared, and ran the
       logic's flow (``flow`` bench, routed layout).
   * - ``make margins`` on commit 19d2ffa
     - every wire load doubled: the lane at tt and ff (450 UI, 352 bits compared), the mismatch bench and the
       sign-off decks at tt, ss and ff
   * - ``signoff sim`` on commit 19d2ffa
     - the design decks (``slicer_tb``, ``clock_buffer_tb``, ``deserializer_tb``, ``junction_tb``,
       ``vga_split``) and ``vga_ac`` at tt and ff
   * - ``make crossed`` on commit 19d2ffa
     - the sign-off decks at ss_cold and ff_hot_low_vdd
   * - ``dfe_loop`` on the circuits of commit dbf82dc
     - the h1 settling waveform, and the h1 margin at the code trained at ss in an earlier run
   * - ``make phase-sweep`` on the circuits of commit ead5827
     - the lane at ss with its clock moved in 5 ps steps, 450 UI simulated and 352 bits compared a run
   * - ``make eye`` on commit ead5827
     - the eye plot at tt, before the deserialiser's latency was characterised and before the circuit
       repairs of commit 19d2ffa

Lane and model at the trained codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

All rows are from the sign-off run of commit 19d2ffa. The lane rows count 352 bits compared of 450 UI
simulated. The model's training covers 250,000 words, its noise-free and statistical eyes at the trained
codes cover four periods of PRBS7 (508 bits), and its eye on the lane's bits covers the lane's 352.

.. list-table::
   :header-rows: 1
   :widths: 40 11 13 13 13 10

   * - figure
     - from
     - tt
     - ss
     - ff
     - limit
   * - trained boost, gain, h1, h2
     - model
     - 5, 22, 8, -1
     - 3, 32, 17, 2
     - 7, 34, 7, -1
     -
   * - trained thresholds, data even and odd, error even and odd
     - model
     - 0, 0, -41, -40
     - 0, 1, -41, -40
     - 0, 0, -42, -41
     -
   * - clock phase, bench clock edge after a driver bit (ps)
     - model
     - 63
     - 122
     - 65
     -
   * - deserialiser latency, characterised (UI, bits)
     - schematic
     - 48.66, 49
     - 48.93, 49
     - 48.49, 49
     -
   * - ``lms_words``
     - model
     - 114,923
     - 114,929
     - 114,926
     - at most 200,000
   * - gain code from the nearer end of its range
     - model
     - 22
     - 31
     - 29
     -
   * - trained data level (model) and the path's 1 dB compression at that gain (schematic) (mV)
     - model, schematic
     - 78.6, 93.6
     - 79.4, 106.0
     - 69.6, 88.7
     -
   * - noise-free eye at the trained codes (mV)
     - model
     - 147.1
     - 140.3
     - 128.8
     - at least 40 at ss (project row)
   * - statistical eye at 1e-12, estimate, with the characterised noise and 0.3 ps rms of clock jitter (mV)
     - model
     - 121.5
     - 115.0
     - 107.9
     -
   * - noise at the summer output, as used by the estimate (mV rms)
     - schematic
     - 1.95
     - 1.91
     - 1.59
     -
   * - bit errors
     - schematic
     - 0
     - 0
     - 0
     - 0
   * - bits compared
     - schematic
     - 352
     - 352
     - 352
     - at least 254
   * - err bits against the error slicers' own decisions, of 352
     - schematic
     - 0
     - 0
     - 0
     - 0 (project row)
   * - eye height at the slicer input, worse half, at each slicer's clock crossing (mV)
     - schematic
     - 131.8
     - 106.1
     - 115.9
     - at least 40 at ss
   * - the model's eye on the lane's bits, at the lane's clock crossings (mV)
     - model
     - 137.5
     - 114.9
     - 122.8
     -
   * - model error on the eye height
     - model, schematic
     - 4.3 %
     - 8.3 %
     - 6.0 %
     - at most 20 %
   * - characterised sampling instant after the slicer clock crossing, even and odd (ps)
     - schematic
     - +3.2, +3.2
     - +4.8, +4.5
     - +2.2, +2.2
     -
   * - eye height at the characterised sampling instants, worse half (mV)
     - schematic
     - 139.3
     - 132.2
     - 118.6
     -
   * - the model's eye on the lane's bits at those instants (mV), and its error
     - model
     - 145.7, 4.6 %
     - 138.0, 4.4 %
     - 128.1, 8.0 %
     -
   * - eye centre after the slicer clock crossing, even and odd (ps)
     - schematic
     - +7.1, +7.1
     - +15.7, +15.6
     - +6.0, +6.1
     -
   * - eye centre after the characterised sampling instant, even and odd (ps)
     - schematic
     - +3.4, +3.4
     - +10.3, +10.8
     - +3.3, +3.4
     -
   * - threshold drift over the compared bits, all and the part following the ripple (LSB)
     - schematic
     - 0.32, 0.24
     - 0.36, 0.29
     - 0.38, 0.23
     - at most 0.25 (project row, not met)
   * - energy (pJ/bit)
     - schematic
     - 0.380
     - 0.348
     - 0.429
     - at most 0.9 at tt
   * - mean pad voltage over a PRBS7 period (mV)
     - schematic
     - 2.9
     - 3.2
     - 2.6
     - within 5

The eye height is the least data-1 sample less the greatest data-0 sample at the slicer input, at each
slicer's clock edge, in the worse half. The energy is the mean current from the supply and the reference
over the compared bits, times the supply, over 14 Gb/s. The mean pad voltage of a PRBS7 period is not zero,
because a period has 64 ones and 63 zeros (about 2.8 mV at these levels). The threshold drift is the largest
span of any of the four thresholds at its slicer's clock edges over the compared bits, and it misses its
project row at every corner. The part that follows the supply ripple is 0.23 to 0.29 LSB, and what remains is
slicer kickback at the sampling instant.

The eye centre lies after the clock crossing because the crossing leads the slicer's decision, and because
the eye opens steeply on its early side and closes slowly on its late side. Read at the same instant, the
lane's centre lies between 0.10 ps earlier and 0.78 ps later than the model's (``benches/margin_scan.py`` on
the sign-off run of commit 19d2ffa).

Doubled wire loads
~~~~~~~~~~~~~~~~~~

Every wire load doubled, which bounds the effect of a layout. The ss column is from the sign-off run of
commit 19d2ffa and the tt and ff columns from ``make margins`` on the same commit. The lane rows count 352
bits compared of 450 UI simulated.

.. list-table::
   :header-rows: 1
   :widths: 40 11 13 13 13 10

   * - figure
     - from
     - tt
     - ss
     - ff
     - limit
   * - trained boost, gain, h1, h2
     - model
     - 5, 22, 8, -1
     - 3, 33, 18, 1
     - 6, 36, 8, 0
     -
   * - deserialiser latency written (bits)
     - schematic
     - 49
     - 50
     - 49
     -
   * - bit errors in 352 bits
     - schematic
     - 0
     - 0
     - 0
     - 0 (stretch)
   * - err bits against the error slicers' decisions
     - schematic
     - 0
     - 0
     - 0
     -
   * - eye height, worse half (mV)
     - schematic
     - 129.9
     - 97.5
     - 113.0
     - at least 30 (stretch)
   * - energy (pJ/bit)
     - schematic
     - 0.393
     - 0.360
     - 0.442
     -
   * - model error on the eye height
     - model, schematic
     - 4.6 %
     - 13.1 %
     - 5.7 %
     -
   * - threshold drift (LSB)
     - schematic
     - 0.38
     - 0.29
     - 0.45
     -
   * - VGA least bandwidth (GHz)
     - schematic
     - 17.5
     - 14.2
     - 22.2
     - at least 9 at ss (stretch)
   * - return loss (dB)
     - schematic
     - 13.3
     - 10.7
     - 14.4
     - at least 10 (stretch)

Margins
~~~~~~~

Each margin at the schematic's wire loads (1x) and with every wire load doubled (2x). The 1x columns and the
lane at ss at 2x are from the sign-off run of commit 19d2ffa. The lanes at tt and ff at 2x, the mismatch bench
at 2x and every deck at 2x are from ``make margins`` on the same commit, and the VGA's bandwidth at 1x at tt
and ff from ``signoff sim`` of ``vga_ac`` on that commit. Every figure is from the schematics except the
trained codes, which are from the model. The lane rows count 352 bits compared of 450 UI simulated.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 9 9 12

   * - margin
     - tt 1x
     - tt 2x
     - ss 1x
     - ss 2x
     - ff 1x
     - ff 2x
     - bench
   * - bit errors in 352 bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - lane
   * - err bits against the error slicers' decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - lane
   * - eye height at the slicer input, worse half (mV)
     - 131.8
     - 129.9
     - 106.1
     - 97.5
     - 115.9
     - 113.0
     - lane
   * - eye width at the slicer input, at least (ps)
     - 62.5
     - 62.3
     - 52.3
     - 50.7
     - 63.9
     - 63.4
     - lane
   * - deserialiser setup window at the retiming latch, less 30.5 ps of setup (ps)
     - 51.5
     - 59.4
     - 63.7
     - 93.8
     - 77.0
     - 69.7
     - lane
   * - deserialiser hold window at the retiming latch (ps)
     - 7.3
     - 6.3
     - 10.0
     - 10.6
     - 5.5
     - 5.0
     - lane
   * - hold window at the first shift stage (ps)
     - 9.6
     - 13.0
     - 13.9
     - 19.4
     - 6.8
     - 9.0
     - lane
   * - threshold drift over the compared bits (LSB)
     - 0.32
     - 0.38
     - 0.36
     - 0.29
     - 0.38
     - 0.45
     - lane
   * - h1 margin (ps)
     - 21.9
     - 17.3
     - 5.8
     - -2.5
     - 32.0
     - 29.4
     - ``dfe_loop``
   * - VGA least bandwidth over a 12 dB span (GHz)
     - 18.8
     - 17.5
     - 15.4
     - 14.2
     - 23.4
     - 22.2
     - ``vga_ac``
   * - return loss (dB)
     - 13.3
     - 13.3
     - 10.7
     - 10.7
     - 14.4
     - 14.4
     - ``return_loss``
   * - CTLE tail headroom (mV)
     - 152
     - 152
     - 143
     - 143
     - 147
     - 147
     - ``ctle_headroom``
   * - slicer offset after trim, worst of 30 seeds (mV)
     - 4.1
     - 5.0
     - 6.0
     - 6.9
     - no figure
     - no figure
     - ``slicer_offset``
   * - energy (pJ/bit)
     - 0.380
     - 0.393
     - 0.348
     - 0.360
     - 0.429
     - 0.442
     - lane
   * - trained boost, gain, h1, h2 (model)
     - 5, 22, 8, -1
     - 5, 22, 8, -1
     - 3, 32, 17, 2
     - 3, 33, 18, 1
     - 7, 34, 7, -1
     - 6, 36, 8, 0
     - lane

The eye width is the span of sampling offsets around each slicer's clock edge over which both halves stay
open. The lane's eye is still open at the end of the scan (+36 ps) at every corner, so each width is a lower
bound. The deserialiser's setup window runs from a decision's last crossing of vdd/2 to the clock edge that
retimes it, less the retiming latch's largest setup time (30.5 ps, at ss with doubled wires), and the hold
window from that edge to the decision's next crossing. The latch's hold time (-7.9 to -16.7 ps) is not
subtracted.

The h1 margin is how long before the receiving slicer's clock edge the h1 tap has settled within 10 % of its
step, less 10 ps, with h1 at full scale, 20 mV at the launching slicer and the supply at its ripple trough. With doubled wires it falls below zero at ss, while the lane at ss with doubled wires decided
every bit. At the h1 code trained at ss in an earlier run (15) the margin with doubled wires was +0.6 ps
(``dfe_loop`` with ``--at h1code=15`` on the circuits of commit dbf82dc, schematic).

The mismatch bench of commit 19d2ffa has no figure at ff. At both wire loads it stopped on seed 3, whose gain
from the pads to the summer at the trained codes was 0.0146 (0.0142 with doubled wires), against 0.03 to 0.29
in the seeds at tt and ss. That seed draws the bias block's master pair 29 mV apart, which moves every
block's current together. The bench now runs each drawn die at its own gain code, and in the sign-off run of
commit a98355e it gave 5.30 mV at tt and 6.81 mV at ff, worst of 30 seeds, seed 3 at ff included at gain code
63. At ss two seeds (7 and 26) give no figure, so the row is not met there, and the 28 others give at most
5.67 mV (schematic).

.. figure:: margin_scan.png
   :width: 95 %

   Sampling-margin scan at each corner. The lane's eye is from its summer outputs in the sign-off run of
   commit 19d2ffa (schematic, 352 bits), and the model's noise-free eye is on the same codes and held bits.
   The model's statistical eye at 1e-12 is an estimate with the characterised noise (1.95, 1.91 and
   1.59 mV rms) and 0.3 ps rms of clock jitter. The dotted line marks the characterised sampling instant.
   Drawn by ``benches/margin_scan.py``.

The model applies h1 at once, while the tap in the schematic settles after the other half's decision.
Where the model's eye closes in the scan, its own decisions go wrong and the fed-back taps pull it down in a
step, which the lane's scan does not show.

.. list-table:: h1 settling (schematic, ``dfe_loop`` on the circuits of commit dbf82dc)
   :header-rows: 1
   :widths: 52 16 16 16

   * - offset from the receiving slicer's clock edge
     - tt
     - ss
     - ff
   * - within 10 % of its step from (ps)
     - -32
     - -16
     - -42
   * - within 50 % of its step from (ps)
     - -37
     - -24
     - -46
   * - unsettled at the clock edge
     - 0.4 %
     - 0.4 %
     - 0.5 %

The model's eye is therefore optimistic by the unsettled part of twice the h1 level, at most 0.2 mV at the
clock edge. At ss, h1 is still 16 % unsettled 18 ps before the clock edge, so there the lane's early side can
lie later than the model's.

The clock phase was swept on the lane at ss on the codes that the model trained there before the
deserialiser's latency was characterised (boost 4, gain 25, h1 14, h2 0, thresholds -1, 0, -40, -39, trained
phase 54 ps), on the circuits of commit ead5827. These figures will change with the circuits.

.. list-table:: Clock phase sweep, ss (schematic, ``make phase-sweep``, 352 bits compared a run)
   :header-rows: 1
   :widths: 22 5 5 6 5 5 5 5 6 6 6 6 6 6 6 6

   * - clock offset (ps)
     - -35
     - -30
     - -25
     - -20
     - -15
     - -10
     - -5
     - 0
     - +5
     - +10
     - +15
     - +20
     - +25
     - +30
     - +35
   * - bit errors
     - 0
     - 0
     - 26
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - eye height, worse half (mV)
     - 59.7
     - 32.7
     - -118.0
     - -7.0
     - 24.2
     - 54.9
     - 84.2
     - 111.3
     - 134.8
     - 138.0
     - 131.9
     - 121.7
     - 107.6
     - 89.4
     - 66.9

The span of clock phase without an error is at least 55 ps (-20 to +35 ps) of the 71.4 ps UI. At -30 and
-35 ps the slicers sample the late part of the previous bit's eye, and word alignment moves by one bit.

.. figure:: eye_tt.png
   :width: 80 %

   Eye at the slicer input at tt, sampled around each slicer's clock edge with the trained codes. The dashed
   line is the half-height centre. Schematic, ``make eye`` on commit ead5827, before the deserialiser's
   latency was characterised and before the circuit repairs of commit 19d2ffa.

Blocks
~~~~~~

From the sign-off run of commit 19d2ffa (``vga_ac``, ``return_loss``, ``ctle_headroom``, ``dfe_loop``) and
from ``signoff sim`` runs of the design decks on commit 19d2ffa, all schematic. The decks are AC, DC and
short transient runs, and none counts bits except ``deserializer_tb`` (two words in each of three copies).

.. list-table::
   :header-rows: 1
   :widths: 42 14 14 14 16

   * - block figure
     - tt
     - ss
     - ff
     - bench
   * - VGA least -3 dB bandwidth over a gain span of at least 12 dB (GHz)
     - 18.8
     - 15.4 (15.8 at 0 C)
     - 23.4
     - ``vga_ac``
   * - VGA gain span, and gain at the top code (dB)
     - 12.5, 5.4
     - 12.5, 4.8 (12.4, 6.6 at 0 C)
     - 12.4, 4.0
     - ``vga_ac``
   * - return loss, 10 MHz to 7 GHz (dB)
     - 13.3
     - 10.7
     - 14.4
     - ``return_loss``
   * - least CTLE tail voltage on a long run at the ripple trough (mV)
     - 152
     - 143
     - 147
     - ``ctle_headroom``
   * - slicer clock to the later of q and qb at 20 mV into the lane's decision load (ps)
     - 42.1
     - 58.2
     - 31.4
     - ``slicer_tb``
   * - slicer clock to q at 20 mV in the h1 loop, at the ripple trough (ps)
     - 30.2
     - 42.3
     - 22.7
     - ``dfe_loop``
   * - slicer hysteresis (mV)
     - 0.45
     - 1.09
     - 0.06
     - ``slicer_tb``
   * - error slicer at code -41, clock to a valid output 0.1 / 0.2 / 0.3 mV above its threshold (ps)
     - 68 / 52 / 37
     - 182 / 97 / 83
     - not valid (below)
     - ``slicer_tb``
   * - error slicer, the same below its threshold (ps)
     - 59 / 49 / 39
     - 91 / 83 / 78
     - 49 / 44 / 36
     - ``slicer_tb``
   * - clock buffer delay, pins to ck0 (ps)
     - 30.7
     - 38.9
     - 24.8
     - ``clock_buffer_tb``
   * - clock buffer edges at the slicers (ps)
     - 9.4
     - 14.0
     - 7.0
     - ``clock_buffer_tb``
   * - ref_dac threshold step on the clock buffer in continuous operation (mV a code)
     - 1.93
     - 1.93
     - 1.68
     - characterisation in ``lane``
   * - deserialiser retiming latch setup and hold (ps)
     - 14.1, -10.8
     - 22.8, -12.4
     - 10.8, -7.9
     - ``deserializer_tb``
   * - deserialiser setup and hold windows after the latch's own times (ps)
     - 23.9, 8.3
     - 19.8, 4.0
     - 24.4, 8.8
     - ``deserializer_tb``
   * - deserialiser word errors, and latency over three reset phases
     - 0, 48.69 UI
     - 0, 48.97 UI
     - 0, 48.52 UI
     - ``deserializer_tb``
   * - deserialiser power (uW)
     - 336
     - 308
     - 379
     - ``deserializer_tb``
   * - delay from the fall of wclk to data and err (ps)
     - 82.7 to 155.3
     - 86.3 to 160.9
     - 79.9 to 152.0
     - ``deserializer_tb``
   * - deserialiser latency from the slicers' ck0 edge to wclk, and ``latency_bits`` (UI, bits)
     - 48.66, 49
     - 48.93, 49
     - 48.49, 49
     - characterisation in ``lane``
   * - junction capacitance a fin (fF)
     - 0.050
     - 0.050
     - 0.049
     - ``junction_tb``

With doubled wire loads at ss ``deserializer_tb`` gives a latch setup of 30.5 ps and hold of -16.7 ps,
windows of 14.7 and 5.2 ps, no word error, 49.20 UI and 88.6 to 165.1 ps from the fall of wclk.

An error slicer sits at its threshold by design, and its decisions are captured about 112 ps after its clock
edge. At ss a decision 0.1 mV above the threshold changes only in the next evaluation. At ff the first
evaluation of an input 0.1 to 0.3 mV above the threshold is right at the capture edge, but the next
evaluation of the same input decides the other way, so the deck reads those decisions as never valid. Neither
case is explained yet, and how many error decisions of a lane with noise fall there is not measured.

The front end's tails are worked at ss with the supply at its ripple trough (0.650 V), the top gain code and
50 mV at the VGA input. Three project rows hold each tail's margin to its saturation voltage at zero or more.

.. list-table:: Tail headroom at ss and 0.650 V (schematic, ``vga_ac`` in the sign-off run of commit 19d2ffa, and at 0 C from ``make crossed`` on that commit)
   :header-rows: 1
   :widths: 25 25 25 25

   * - tail
     - drain voltage (mV)
     - margin to saturation (mV)
     - the same at 0 C (mV)
   * - CTLE
     - 175.9
     - 37.8
     - 161.3, 42.4
   * - VGA
     - 110.8
     - 10.7
     - 93.7, 11.6
   * - summers
     - 183.7
     - 45.5
     - 174.0, 55.1

Crossed corners
~~~~~~~~~~~~~~~

The sign-off decks at the two crossings, from ``make crossed`` on commit 19d2ffa, schematic. Neither the lane
nor the model was run at the crossings, so the trained codes and the eye there are not known.

.. list-table::
   :header-rows: 1
   :widths: 14 28 14 14 18 12

   * - deck
     - figures
     - ss_cold
     - ff_hot_low_vdd
     - locked ss / ff
     - limit
   * - ``vga_ac``
     - least bandwidth over the span (GHz), span (dB), gain at the top code (dB)
     - 15.8, 12.4, 6.6
     - 22.7, 12.6, 1.8
     - 15.4, 12.5, 4.8 / 23.4, 12.4, 4.0
     - at least 9 GHz over at least 12 dB
   * - ``vga_ac`` at 0.650 V
     - VGA tail's margin to its saturation voltage (mV)
     - 11.6
     -
     - 10.7 /
     - at least 0 at ss
   * - ``return_loss``
     - least return loss, 10 MHz to 7 GHz (dB)
     - 10.71
     - 14.41
     - 10.71 / 14.41
     - at least 10
   * - ``ctle_headroom``
     - least CTLE tail voltage (mV)
     - 135
     - 147
     - 143 / 147
     - at least 100
   * - ``dfe_loop``
     - h1 margin, slicer clock to output (ps), gain code
     - 9.7, 39.8, 8
     - 25.9, 27.6, 52
     - 5.8, 42.3, 20 / 32.0, 22.7, 28
     - margin at least 0

At ff_hot_low_vdd the VGA's top code gives 1.8 dB, 2.2 dB below the locked ff corner, because its loads are
20 % below nominal, and ``dfe_loop`` then takes gain code 52 to put 80 mV on the summers.

Logic timing
~~~~~~~~~~~~

The logic is placed and routed on the ASAP7 LVT library by the stock OpenROAD flow and timed on the routed
layout's extracted parasitics, each corner in its own session, with a 5 % derate both ways. ``data`` and
``err`` are constrained from the falling edge of ``wclk`` by the deserialiser's delays (79.9 to 165.1 ps),
the register port to 30 % of the period each way. The codes drive DACs that take them without a clock, and
the status pins must be synchronised by their reader, so both are false paths.

.. list-table:: Routed logic (``flow`` bench in the sign-off run of commit a98355e, routed layout)
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - slow corner
     - fast corner
     - limit
   * - setup slack (ns)
     - 0.542
     - 0.878
     - at least 0
   * - hold slack (ns)
     - 0.045
     - 0.023
     - at least 0
   * - detailed-route violations
     - 0
     -
     - 0
   * - cells placed
     - 7,589
     -
     -

VGA gain-control stage
----------------------

The VGA is a Gilbert cell. Its signal pair takes the CTLE's output, and the quad above it steers the pair's
drain current between the load sides, so the current split sets the gain. Each quad device (192 fins) is
drawn as 16 fingers of 12 fins with the gate contacted at one end. BSIM-CMG's gate resistance relation,
(RGEXT/NGCON + RGFIN·NFIN/3)/NF, with an assumed 30 ohm a fin and 60 ohm a contact, gives
(60 + 30·12/3)/16 = 11 ohm. That resistance is placed at each quad gate, because the kit's cards model none.
At balance a quad device has a gm of 7.1 mS at tt and 5.4 mS at ss, so rg·gm is 0.08 and 0.07.

The specification gives each quad source a degeneration resistor RE, so that the bandwidth holds at mid gain
(K. Ohhata et al., "40-Gb/s Analog IC Chipset for Optical Receivers — AGC Amplifier, Full-Wave Rectifier and
Decision Circuit — Implemented Using Self-Aligned SiGe HBTs", Section II.A, equations (1) to (4)). In the
bipolar stage of that paper the base resistance makes the quad slowest at balance, and RE corrects it. The
quad of this slice carries no RE, because at the finger plan's gate resistance there is no mid-gain dip to
correct, and RE lowers the least bandwidth over the gain span.

Alpha of the FinFET quad
~~~~~~~~~~~~~~~~~~~~~~~~

The signal pair's drain current i leaves the pair drain, a node with a fixed capacitance Ca (the pair's drain
junction and gate-drain overlap). It divides between the quad devices Q3 and Q4, with transconductances
gm3 and gm4. Each quad device has its gate resistance rg to its control line, which is an AC ground for the
differential signal, its source junction Cj, and, in the specification's circuit, RE between the pair drain
and its source. The gate-source capacitance of each device is split into a part that follows its current and
a part that does not:

.. math::

   C_{gs} = \tau\, g_m + C_f

In the bipolar stage all of the charging capacitance is of the first kind (the diffusion capacitance
gm·τF), and Cf, Cj and Ca are zero. In the FinFET the overlap and fringe capacitance and much of the channel
charge do not follow the current.

The current gain of the stage, Gi = (i3 - i4)/i, keeps the DC value of the paper's equation (2):

.. math::

   G_{i0} = \frac{g_{m3} - g_{m4}}{g_{m3} + g_{m4} + 2 R_E\, g_{m3}\, g_{m4}}

Its first-order time constant T, with Gi(s) ≈ Gi0/(1 + sT), is written as T = τ(1 + α), so that α becomes
the paper's equation (3) when Cf, Cj and Ca are zero. At balance (gm3 = gm4 = gm), with u = 1 + gm·RE,

.. math::

   T_{bal} = \frac{1}{u}\left[\tau\left(1 + g_m (r_g + 2R_E)\right) + \frac{u^2 C_a}{2 g_m}
             + C_f\left(\frac{1}{g_m} + R_E - R_E (r_g + R_E)\, g_m\right)
             + C_j\left(\frac{1}{g_m} + R_E - R_E^2\, g_m\right)\right]

and with Q4 off (gm4 = 0, gm3 = gme)

.. math::

   T_{end} = \tau + \frac{C_a + 2C_j + 2C_f}{g_{me}} + R_E\,(C_a + C_j + C_f)

With Cf, Cj and Ca at zero these give the paper's result, α = gm(rg + RE)/(1 + gm·RE) at balance and α = 0
at the ends, which is the mid-gain dip. The gate resistance does not appear in T_end, because with one device
conducting the gate current returns through rg to ground and leaves the drain current's share unchanged.

Without RE the two time constants are

.. math::

   T_{bal} = \tau\,(1 + g_m r_g) + \frac{C_a + 2C_j + 2C_f}{2 g_m}, \qquad
   T_{end} = \tau + \frac{C_a + 2C_j + 2C_f}{g_{me}}

The gate resistance appears only in τ·gm·rg. The fixed capacitance is charged by gm3 + gm4, which is largest
at balance whenever gm grows more slowly than the current. Here gme is 1.51 gm, against 2 gm for a device
whose gm follows its current. The fixed capacitance therefore makes α large both at balance and at the ends,
and larger at the ends, so the bandwidth is highest near balance and falls towards the top code. Balance
becomes the slow point only where

.. math::

   g_m r_g > \left(\frac{2 g_m}{g_{me}} - 1\right) \frac{C_a + 2C_j + 2C_f}{2\tau\, g_m}

At balance RE changes T_bal at the rate

.. math::

   \left.\frac{\partial T_{bal}}{\partial R_E}\right|_{R_E = 0} = \frac{C_a}{2} + \tau g_m (1 - g_m r_g) - C_f\, g_m r_g

so RE shortens it only where

.. math::

   g_m r_g > \frac{\tau g_m + C_a/2}{\tau g_m + C_f}

which is the paper's gm·rb > 1 when Cf and Ca are zero. At the ends RE always lengthens T, by
RE(Ca + Cj + Cf). RE can therefore flatten the bandwidth across gain only where the gate resistance has
already made balance the slowest point, and even there it partly does so by slowing the ends. At the finger
plan's rg·gm of 0.08 neither condition holds.

The capacitances come from a straight-line fit of the model's cgs against gm over both devices at every gain
code. The formulas are first order in frequency. ``benches/vga_split.py`` prints T_bal - T_end beside the
change in 1/(2π·f3dB) of the whole chain from code 1 to the top code, and the two agree in sign and size at
the plan's rg, with and without RE. At rg·gm = 4 the estimate gives 0.2 ps against 3.7 ps in the chain,
because the gate's own pole, rg times the whole gate capacitance, then comes close to the band. In the chain,
code 1 and the top code have equal bandwidth near rg·gm = 1, below the first-order threshold.

.. list-table:: Fitted quantities (schematic, ``signoff sim signoff/hesvar.toml vga_split --corner tt,ss`` on commit 19d2ffa)
   :header-rows: 1
   :widths: 60 20 20

   * - quantity
     - tt
     - ss
   * - τ, current-scaling part of Cgs per unit gm (ps)
     - 0.262
     - 0.291
   * - Cf, fixed part of Cgs (fF)
     - 2.26
     - 2.11
   * - fixed share of Cgs at balance
     - 0.55
     - 0.57
   * - Cj, source junction of a quad device (fF)
     - 9.73
     - 9.83
   * - Ca, pair drain junction and overlap (fF)
     - 13.13
     - 12.83
   * - gme/gm, conducting device at the top code against balance
     - 1.51
     - 1.50
   * - α at balance and at the top code, no RE, plan rg
     - 10.0, 13.1
     - 11.7, 15.5
   * - α at balance and at the top code, RE, plan rg
     - 10.9, 18.5
     - 12.7, 21.2
   * - rg·gm above which balance is the slow point (first order)
     - 3.2
     - 3.8
   * - rg·gm above which RE speeds balance (first order)
     - 2.0
     - 2.2
   * - T_bal - T_end without RE, first order and chain (ps)
     - -0.82, -1.01
     - -1.10, -1.34
   * - T_bal - T_end with RE, first order and chain (ps)
     - -1.99, -1.75
     - -2.48, -2.50
   * - T_bal - T_end at rg·gm = 4 without RE, first order and chain (ps)
     - 0.20, 3.66
     - 0.05, 3.79

Split sweep at equal gain
~~~~~~~~~~~~~~~~~~~~~~~~~

``vga_split`` drives two copies of the VGA, each from its own CTLE at the lowest boost and loaded by both
summers. The plain arm is the cell on the gain DAC, at every code from 1 to 63. The other arm is a copy of the
cell with RE in each quad source (56 ohm at tt, 67 ohm at ss) on ideal control lines, since the DAC would need
its own redesign for RE. Its control common mode is raised by I·RE, with I the quad device's current at
balance (17 mV at tt, 19 mV at ss), so that its pair drain sits at the plain pair's level at balance. At each
code its control step is searched until its gain at 100 MHz equals the plain arm's within 0.002 dB. The
larger step lifts the conducting gate further, so at the upper codes the RE arm's pair has up to 18 mV
(22 mV at ss) more drain voltage than the plain pair, which favours RE. Each pair of equal-gain points is swept
from 100 MHz to 100 GHz at the plan's rg and with rg set for rg·gm of 1 and 4 in both arms. The span is read
from the top code down to the first code 12 dB below it, as in ``vga_ac``.

.. list-table:: Split sweep (schematic, ``signoff sim signoff/hesvar.toml vga_split --corner tt,ss`` on commit 19d2ffa)
   :header-rows: 1
   :widths: 60 20 20

   * - figure
     - tt
     - ss
   * - least bandwidth over the span without RE / with RE, plan rg (GHz)
     - 18.76 / 17.07
     - 15.39 / 13.71
   * - spread of the bandwidth over the span without RE / with RE, plan rg (GHz)
     - 2.27 / 3.40
     - 2.08 / 3.30
   * - least bandwidth without RE / with RE, rg·gm = 1 (GHz)
     - 19.50 / 17.58
     - 16.01 / 14.10
   * - spread without RE / with RE, rg·gm = 1 (GHz)
     - 0.22 / 2.13
     - 0.41 / 2.35
   * - least bandwidth without RE / with RE, rg·gm = 4 (GHz)
     - 14.81 / 16.68
     - 12.69 / 14.10
   * - spread without RE / with RE, rg·gm = 4 (GHz)
     - 6.27 / 2.06
     - 4.56 / 1.23
   * - gain at the top code, and the span below it (dB)
     - 5.37, 12.50
     - 4.80, 12.41
   * - gain at code 1 without RE (dB)
     - -18.55
     - -19.96
   * - gain at code 1 and at the top code with RE on the DAC's own steps (dB)
     - -25.05, 4.43
     - -25.86, 3.96
   * - control step for the top code's gain without RE / with RE (V)
     - 0.222 / 0.298
     - 0.258 / 0.351
   * - control step with RE against without, at code 1
     - 2.09
     - 1.96
   * - highest gain with RE on the plain pair's drain level, fully split (dB)
     - 5.07
     - 4.57
   * - fall of the top code's gain with 50 mV at the input, without RE / with RE (dB)
     - 0.99 / 1.18
     - 0.67 / 0.80
   * - least quad drain-source voltage without RE / with RE (mV)
     - 243 / 190
     - 223 / 161
   * - largest gain difference between the arms (dB)
     - 0.0018
     - 0.0019

.. figure:: vga_split.png
   :width: 100 %

   Bandwidth at equal gain against the gain at 100 MHz, with and without RE, at the plan's rg and at
   rg·gm of 1 and 4 (top), and the gain law on the DAC's own control steps (bottom). The dotted line marks
   the bottom of the 12 dB span. Schematic, ``signoff sim signoff/hesvar.toml vga_split --corner tt,ss`` on
   commit 19d2ffa.

At the plan's gate resistance the bandwidth is highest near balance and lowest at the top code, and RE does
not flatten it. At equal gain RE lowers the least bandwidth over the span by 1.7 GHz at both corners (17.07
against 18.76 GHz at tt, 13.71 against 15.39 GHz at ss) and widens its spread. At rg·gm = 1 the quad without
RE is flat within 0.41 GHz, and RE widens the spread to 2.1 and 2.3 GHz. Only at rg·gm = 4 does the bandwidth
dip towards balance, and there RE flattens it, from a spread of 6.3 to 2.1 GHz at tt and from 4.6 to 1.2 GHz
at ss, and raises the least bandwidth by 1.9 and 1.4 GHz. Even then the least bandwidth with RE stays below
that of the quad at the plan's rg without RE (16.68 against 18.76 GHz at tt, 14.10 against 15.39 GHz at ss),
and that rg is 51 to 56 times the finger plan's.

RE also changes the gain law. On the DAC's own steps it costs 6.5 dB at code 1 and 0.9 dB at the top code at
tt (5.9 and 0.8 dB at ss), and the top code's gain needs a 1.35 times larger control step at tt (1.36 at ss).
The degenerated quad presents (1 + gm·RE)/gm at the pair drain in place of 1/gm, so more of the signal
current is lost in the pair's own output conductance, and with the RE arm fully split on the plain pair's
drain level its gain stays 0.30 dB (0.23 dB at ss) below the plain arm's top gain. RE adds 0.18 dB (0.13 dB
at ss) to the top code's compression at 50 mV, although its pair has the more drain voltage, and it takes 54
to 62 mV from the quad's drain-source voltage.

The quad therefore carries no RE, and the gain DAC's replica of the quad carries none either. This departure
from the specification stands in the sign-off pending list (item ``vga_degeneration``).
