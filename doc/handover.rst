Handover from OUT1 to OUT2
==========================

A pixel that trips before t_int is read on OUT2, which holds the ramp at the
trip, and a pixel that does not trip is read on OUT1 after CDS. This page
gives the frame that makes the two outputs meet, the OUT2 reference, the
handover testbench that measures the read-back of both outputs, and the HOLD
droop testbench (*Hold droop*).

The frame
---------

Every frame runs through these phases. The times are those of
``benches/handover.sch``, from the start of the frame.

.. list-table::
   :header-rows: 1

   * - Phase
     - Time
     - What happens
   * - Reset and references
     - 0 to 6.33 ms
     - RST is high and PD sits at VRST, so every comparator is untripped and
       HOLD follows VTS. Four reference cycles follow each other. In each,
       VCOMP jumps to VRST - 30 mV, rises at 40 V/s to VRST + 30 mV and
       steps to VDD, so that every pixel trips slowly at its own offset and
       HOLD floats. Row 0 and then row 1 are read for 30 µs each, and VCOMP
       returns. The first cycle is a dummy. The others hold VTS at the
       handover level Vmin + ΔV2 · t_min / t_int, at ten times its signal
       and at Vmax.
   * - Release and reset sample
     - release, and 0.9 ms after it
     - RST falls to the anti-blooming level, the ramp starts at Vmax, and
       each row's reset sample is read.
   * - Integration
     - t_int from the release
     - PD falls, and a pixel that reaches VCOMP trips and holds the ramp.
   * - Freeze
     - from t_int to the next reset
     - VTS holds the handover level, and VCOMP rises 30 mV at 40 V/s and then
       steps to VDD, so every pixel ends tripped before any select edge.
       VTS returns to Vmax 0.8 ms later.
   * - Readout
     - 0.9 ms after t_int
     - Each row's signal sample reads OUT1 and OUT2.

The freeze is the control of the second review's case 1. A pixel that
tripped just before t_int can no longer un-trip when the select edge lifts
PD, and the ramp's return to Vmax no longer reaches HOLD.

Why every edge on VCOMP is slow
-------------------------------

A comparator that trips slowly opens the transmission gate slowly, and the
charge that the gate leaves on HOLD depends on how fast it opens. A probe of
one pixel at tt, 27 °C, 1.62 V, with VTS at the handover level, gave a step of
-0.98 mV on HOLD for PD falling at 18 V/s to 90 V/s, as a trip near the
handover falls, against -0.53 mV for a 20 ns VCOMP edge. At the handover the
signal on HOLD is only 8.05 mV, so a reference frozen by a fast edge reads the
handover 6 % wrong. The references and the freeze therefore trip every pixel
with VCOMP moving at 40 V/s, near the rate of PD at the handover, 18 V/s. In
probe runs of this testbench, not committed, edges at 100 V/s left errors of
up to 5.8 % at 1.98 V. Edges at 20 V/s over ±15 mV kept every binding point
within 2.1 %, but 2 of 40 mismatch samples missed by up to 3.7 %, because a
comparator offset beyond 15 mV tripped the pixel on the fast step to VDD
instead. Over ±30 mV at 40 V/s each edge takes the same 1.5 ms and covers
offsets of 5.5 times the comparator's offset sigma.

The OUT2 reference
------------------

You correct OUT2 with three references of each pixel. Each is OUT2 read with
HOLD frozen at a known level by the same slow edge as a trip and read the same
way as the signal, so the reference holds the gate's step, the shift of HOLD
when the select edge comes, and the offset and gain of MS2 and its column.
The held ramp is the straight line through the two references on either side
of the reading, or through the two nearest ones beyond the ends. The third
reference at ten times the handover signal keeps the bend of MS2's transfer
out of the readings from 1 to 3 times the handover current.

You also need each pixel's own well q_ef, which the testbench times in a
calibration frame (see What the testbench does). With one well for every
pixel, each pixel's comparator offset and C_pd mismatch reach its read-back,
and mismatch spreads it beyond the row's ±3 %.

The chip keeps each reference as the average of its last 16 readings, which
every reset refreshes, and subtracts it from every frame's OUT2. This adds
σ_V2 / √16 of noise, which the model and the params testbench count in σ_V2.
A reference read in every frame instead counts kT/C and MS2's noise twice.
The params testbench prints both.

The params testbench prints the handover SNR and DR with the stored
reference and with a reference read in every frame. The figures below come
from ``signoff run signoff/pixel.toml`` on commit 97bbbb1, and the worst
binding point is ff, 27 °C, 1.98 V for each.

.. list-table::
   :header-rows: 1

   * - Reference
     - Handover SNR, worst binding point
     - DR, worst binding point
   * - Stored, averaged over 16 frames
     - 31.241 dB
     - 103.546 dB
   * - Read in every frame
     - 28.570 dB, below the row's 30 dB
     - 103.546 dB

A reference read in every frame therefore cannot carry the handover SNR row
without a larger CHOLD, and the stored reference is the choice.

The reference drifts with temperature between its readings, through the
threshold of MS2 and the gate's step. The low reference of pixel 00 at tt,
1.62 V gives the drift below, from ``signoff sim signoff/pixel.toml handover
--schematic`` on commit e0c04b8, with edges of ±15 mV at 20 V/s, at each
temperature. Referred to HOLD
through the reference's gain of 0.81, 0.52 mV/K of OUT2 is 0.64 mV/K of
held ramp, 8 % of the handover signal for each kelvin.

.. list-table::
   :header-rows: 1

   * - Temperature
     - OUT2 at the low reference
   * - -40 °C
     - 0.2081 V
   * - 27 °C
     - 0.2447 V
   * - 40 °C
     - 0.2515 V
   * - 55 °C
     - 0.2592 V
   * - 85 °C
     - 0.2742 V

A running average over the last 16 readings lags the die by about 8 frames,
0.3 s at a frame of 37.3 ms. It keeps the handover's error within 3 % only
while the die warms or cools by less than 1.2 K/s, and a chip that changes
temperature faster must refresh its references more often or hold its
readings until they settle. The testbench reads the references of the same
frame, so its figures carry no drift.

What the testbench does
-----------------------

The handover testbench holds the tile and runs one or two frames, as the row
parameter ``frames`` says. Its control block first takes the dark current of
every PD at the reset level, then sweeps PD through VRST in reset with each
row selected in turn for the OUT1 transfer, and then times each pixel's trip
under 0.7 pA in a calibration frame. That gives each pixel's well q_ef, and
the testbench sets each pixel's photocurrent from its own handover current
q_ef / t_int - i_d.

.. list-table::
   :header-rows: 1

   * - Frame
     - Pixel 00
     - Pixel 01
     - Pixel 10
     - Pixel 11
   * - 0
     - 0.95 times
     - 1 times
     - 1.2 times
     - 2 times
   * - 1
     - 0.5 times
     - trips 1 % before t_int
     - trips 5 % before t_int
     - 3 times

The post script ``benches/post/handover.tcl`` reads back every point. OUT1
gives the PD swing through the sweep's transfer, and the capacitance over the
well q_ef / (V_reset - V_trip) turns it into charge. OUT2 gives the held ramp
through the frame's references, then t_sat = t_min · ΔV2 / (V_held - Vmin)
and iph = q_ef / t_sat - i_d.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
   * - ``out2_transfer_error_pct``
     - OUT2 read-back against the true photocurrent, the largest of 1, 1.2
       and 2 times the handover current, percent
   * - ``handover_step_pct``
     - OUT2 read-back at the handover current over the OUT1 read-back at
       0.95 times it, each over its true current, less 1, percent
   * - ``untrip_error_uv``
     - held ramp read from OUT2 minus VTS at the trip, the larger of the
       pixels that trip 1 % and 5 % before t_int, µV
   * - ``out2_error_3x_pct``, ``out1_error_0p5x_pct``, ``out1_error_0p95x_pct``
     - read-back errors of the other points, percent
   * - ``freeze_pd_step_mv``
     - PD's step at the freeze, from the 0.5 times pixel, mV
   * - ``reference_low_out2_v``, ``reference_gain``
     - OUT2 at the low reference and the slope to the middle one, pixel 00

A trip stepped coarsely by the simulator leaves a wrong step on HOLD, so the
testbench steps finely around every trip that it predicts from the well,
every reference crossing and the freeze. The post script refuses a run in
which a trip read on OUT2 or a reference crossing falls outside its fine
steps.

Figures
-------

These come from ``signoff run signoff/pixel.toml`` on commit 97bbbb1, on the
schematic. The rows at -40 °C and 27 °C run two frames, and the others one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row's band
     - Worst point
   * - ``out2_transfer_error_pct``
     - ±3 %
     - -1.934 % at tt, 27 °C, 1.98 V
   * - ``out2_transfer_error_pct``, 40 samples, each read back with its own
       well
     - ±3 %
     - -0.7543 % at tt, 27 °C, 1.62 V
   * - ``handover_step_pct``
     - ±3 %
     - -1.8576 % at tt, 27 °C, 1.98 V
   * - ``untrip_error_uv``
     - ±166 µV, the least σ_V2 of the binding points
     - 69.155 µV at ff, -40 °C, 1.98 V

.. list-table:: OUT2 read-back error from 40 °C to 85 °C, first frame only, 1.62 V
   :header-rows: 1

   * - Corner
     - 40 °C
     - 55 °C
     - 85 °C
   * - tt
     - -1.0075 %
     - -1.9509 %
     - -33.592 %
   * - ss
     - -0.7554 %
     - -1.6061 %
     - -26.389 %
   * - ff
     - -0.8492 %
     - -1.8414 %
     - -38.150 %

At 85 °C the pixel trips in the dark within 6 ms, and HOLD droops by tens of
millivolts before the read (*Hold droop*), so the hot row misses there
and stays on the pending list.

Findings
--------

The sources of both followers, N1 and N2, floated between reads in the first
schematic, and their level when the row was selected depended on how long
they had floated. At -40 °C the select edge then moved HOLD by 0.7 mV to
1.5 mV more for the signal than for the references, and the OUT2 read-back
was 8 % to 10 % low. OUT1 read the 0.95 times point 2 % high at ss, -40 °C,
1.98 V, and the handover step was -3.17 % there. MB1 and MB2, each a
nfet_01v8 of 0.42 / 8 µm from the source to VSS with its gate on VBN, keep
both sources biased. The handover testbench prints their currents at its
operating point as ``source_bias_na`` and ``hold_bias_na``, 24.9 nA to
72.3 nA over its corners in the sign-off run above. MB1 lowers C_pd by
0.2 fF, to 29.195 fF at the worst point of the cpd_trip row.

The freeze lifts PD, because MINP turns off when VCOMP passes PD. CDS keeps
the step, so a dark frame offset must take it away. The integration
testbench carries the same freeze before its signal sample and prints the
step at its least charge, ``freeze_step_mv``, 6.625 mV to 10.523 mV at tt, ss
and ff, -40 °C and 85 °C, 1.62 V and 1.98 V in the sign-off run above. The
step shrinks as PD nears VCOMP. With the freeze the INL over the first 0.5 V
is 0.3182 % at worst, at ff, -40 °C, 1.62 V, and a probe of the same point
on commit e0c04b8 with the freeze taken out gave 0.9952 %, because the step
bends the transfer against the diode's nonlinearity. The worst swing is
0.7696 V at tt, -40 °C, 1.62 V.

A step of VTS in the reset without an edge of its own let the simulator step
over it and charge a tripped HOLD by 1 mV, so every level of VTS has a 20 ns
edge. The first reference after the operating point read up to 0.5 mV apart
from later frames' at 1.98 V, so each reset starts with a dummy cycle.

The photocurrent and reset testbenches do not carry the freeze or the slow
references yet, and their OUT2 read-back still uses the fast two-level
calibration.
