Photocurrent, reset and bright-light recovery
=============================================

The photocurrent testbench runs the 2x2 tile for whole 30 ms frames at real
time, with the ramp and the control lines as the pixel sees them, from
0.5 fA to 100 pA and into a 5 nA overload. It gives the transfer curve of
both outputs, the lag after bright light and the lowest level of PD. The
reset testbench gives the reset error from the anti-blooming clamp in 1 ms of
simulated time. Both run in ``signoff/pixel.toml`` at tt, ss and ff, -40 °C,
27 °C and 85 °C, 1.62 V and 1.98 V.

The frame
---------

Each frame starts with the reset. RST is at VDD and RST_B at 0 V for
t_reset = 4 µs, then RST falls to the anti-blooming level of 0.6 V and RST_B
rises to VDD. The ramp VTS restarts at the release, at Vmax = 1.6 V until
t_min = 345 µs and Vmin + ΔV2 · t_min / t after it (the reference thesis,
equation (35), with Vmin 0.9 V and ΔV2 0.7 V). Each row is read twice with
SEL high for 1.8 µs, once after the reset and once t_int = 30 ms later.

.. list-table:: Times within a frame, from its start
   :header-rows: 1

   * - Event
     - Time
   * - reset ends, RST falls
     - 4 µs
   * - reset level read, before any SEL edge
     - 4.15 µs
   * - reset sample of row 0, row 1
     - 6 µs, 8 µs (end of each SEL pulse)
   * - signal sample of row 0, row 1
     - 30.006 ms, 30.008 ms
   * - next frame
     - 30.01 ms

.. list-table:: Photocurrent of each pixel in each frame
   :header-rows: 1

   * - Pixel
     - Frame 0
     - Frame 1
     - Frame 2
     - Frame 3
     - Frame 4
   * - 00
     - dark
     - dark
     - 100 pA
     - dark
     - 5 nA
   * - 01
     - 0.5 fA
     - 1 fA
     - 2 fA
     - 5 fA
     - 10 fA
   * - 10
     - 20 fA
     - 50 fA
     - 100 fA
     - 200 fA
     - 500 fA
   * - 11
     - 1 pA
     - 2 pA
     - 5 pA
     - 10 pA
     - 20 pA

The photocurrent is a current source in the testbench on the inner net PD of
each pixel. It changes at the start of a frame, so a reset runs under the
light of the frame that follows it. Pixel 00 carries the recovery sequence.
Its frame 1 follows a dark frame and gives the reference reset level. Its
frame 3 follows the 100 pA frame and the last frame follows the overload
frame. 5 nA is more than 100 times the brightest readable current
q_ef / t_min at every corner, and the testbench prints the ratio.

After the fifth frame, a sixth frame freezes every pixel twice by raising
VCOMP to VDD, once with VTS at Vmax and once at t_reset + 30 t_min, where VTS
is 0.923 V, and reads both rows after each freeze. Then the pixels go back
into reset with their row selected while VRST falls from VDD - 0.05 V to
VDD - 1.05 V in 200 µs, once for each row, which maps OUT1 against PD.

How the figures are measured
----------------------------

``benches/post/photocurrent.tcl`` reads the waveforms and uses
``benches/post/frames.tcl``.

* C_pd, i_d and q_ef come from pixel 00. Its dark frame 1 gives the dark
  slope, PD between its two samples over t_int, or the slope from 0.1 V to
  0.2 V below the reset level where the pixel trips in the dark. The 100 pA
  frame gives the bright slope over the same window. C_pd is the
  photocurrent over the difference of the two slopes, i_d is C_pd times the
  dark slope, and q_ef is (iph + i_d) times the time from the release to the
  trip of the 100 pA frame.
* The PD drop of an untripped point is PD at the reset sample less PD at the
  signal sample, both with SEL high, as OUT1 reads it. Its hand figure is
  (iph + i_d) · t_int / C_pd. The trip time runs from the middle of the RST
  edge to CMP falling through VDD / 2, against the hand figure
  q_ef / (iph + i_d).
* A pixel reads from OUT1 while its PD swing, read back through the OUT1
  sweep, stays below VRST - VCOMP. It reads from OUT2 otherwise, and it is
  saturated when the held ramp lies within 1 % of ΔV2 below Vmax.
* The OUT1 read-back is C_pd times the swing over t_int, less i_d. The OUT2
  read-back takes the held ramp from the line through the two freezes,
  t_sat = t_min · ΔV2 / (held - Vmin), and gives q_ef / t_sat - i_d.
* The lag is the reset level of pixel 00, read 0.15 µs after the release,
  after the 100 pA frame and after the overload frame, less the one after
  the dark frame, times C_pd over q.
* ``pd_min_v`` is the lowest PD of pixel 00 in the overload frame, and
  ``clamp_current_na`` is the rise of the current out of VRST from the end of
  the dark frame before it to the end of the overload frame.

``benches/post/reset.tcl`` reads the reset testbench. A 5 nA overload drives
PD of pixel 00 onto the clamp in each of two 504 µs frames. The reset after
the first runs with the light off and the reset after the second with the
light on. ``reset_error_mv`` is the largest distance of PD from VRST at the
end of the three resets, and ``clamp_level_v`` is the lowest PD.

Rows
----

These rows are the project's own, in ``signoff/pixel.toml``.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst on the schematic
     - Where
   * - lag
     - ``photocurrent.lag_e``
     - at most 50 e
     - 8.70 e
     - tt, 27 °C, 1.98 V
   * - reset_error
     - ``reset.reset_error_mv``
     - at most 5 mV
     - 0.433 mV
     - tt, 27 °C, 1.62 V
   * - pd_above_ground
     - ``photocurrent.pd_min_v``
     - at least 0 V
     - 0.0315 V
     - ss, -40 °C, 1.98 V
   * - recovery_overload
     - ``photocurrent.overload_ratio``
     - at least 100
     - 103.2
     - ss, -40 °C, 1.62 V
   * - antibloom_leakage
     - ``params.antibloom_leakage_ratio``
     - at most 0.1
     - 4.8e-6
     - ff, 85 °C, 1.62 V

The figures are from a local ``signoff run signoff/pixel.toml`` on commit
93adb47, which ran both testbenches at all 18 points. Every row is met there
on the schematic, and each stays on ``signoff/pending`` until the pixel
layout exists.

The transfer curve
------------------

The sweep runs in every sign-off run, CI's included, at all 18 points. The
plot and the tables below are generated by ``doc/transfer_plot.tcl`` from the
``transfer.txt`` of three run folders of the local sign-off run on commit
93adb47, tt, 27 °C, ss, -40 °C and ff, 85 °C, all at 1.62 V. The plot shows
OUT1 after CDS and OUT2 against photocurrent, as the reference thesis shows
the two outputs. To draw it again after a sign-off run, use this command.

.. code-block:: sh

   P=build/signoff/pixel/spec/photocurrent
   tclsh doc/transfer_plot.tcl doc/photocurrent_transfer \
       "tt 27 C 1.62 V=$P/tt_temp_27_vdd_1.62" \
       "ss -40 C 1.62 V=$P/ss_temp_-40_vdd_1.62" \
       "ff 85 C 1.62 V=$P/ff_temp_85_vdd_1.62"

.. image:: photocurrent_transfer.svg

.. list-table:: Read-back error of the selected output, in percent
   :header-rows: 1

   * - Photocurrent
     - Output at tt, 27 °C
     - tt, 27 °C
     - Output at ss, -40 °C
     - ss, -40 °C
   * - 0.5 fA
     - OUT1
     - -25.2
     - OUT1
     - -28.8
   * - 5 fA
     - OUT1
     - 4.0
     - OUT1
     - 4.6
   * - 50 fA
     - OUT1
     - 1.6
     - OUT1
     - 1.5
   * - 200 fA
     - OUT1
     - 1.3
     - OUT1
     - 2.3
   * - 500 fA
     - OUT2
     - -10.1
     - OUT1
     - 0.9
   * - 1 pA
     - OUT2
     - -2.3
     - OUT2
     - 7.4
   * - 5 pA
     - OUT2
     - -5.5
     - OUT2
     - -0.2
   * - 20 pA
     - OUT2
     - -3.2
     - OUT2
     - 1.8
   * - 100 pA
     - saturated
     -
     - saturated
     -

Below 5 fA the signal on PD is under 1 mV, and a dark signal that changes by
0.1 mV to 0.2 mV with the previous frame sets the error. At ff, 85 °C the
dark current is 2.04 pA, so every point trips in the dark within 6 ms and
reads from OUT2. The read-back error there is -20 % at 5 pA and grows below
it. There HOLD also
droops by more than 1 % of ΔV2 over the frame, so the 100 pA point and the
overload read as 31 pA instead of saturated.

Over the 18 points, the PD drop agrees with (iph + i_d) · t_int / C_pd within
0.6 % to 2.8 % at the worst point of each run, and the trip time with
q_ef / (iph + i_d) within 1.3 % to 8.3 %, the worst at ss, 85 °C, 1.98 V,
both with the bench's own C_pd, i_d and q_ef. The trip times of dim points
run longer than the hand figure, and the cause was not studied. ``tests/test_photocurrent_hand.tcl`` compares both with
the params and cpd testbenches' C_pd, i_d and well at tt, 27 °C, 1.62 V, and
they agree within 2.5 % and 0.9 %.

.. include:: photocurrent_transfer.rst

The anti-blooming level
-----------------------

A tripped pixel keeps integrating. With RST at 0 V between resets, a probe of
one frame at 1.62 V took PD below ground, and ngspice stopped with "timestep
too small" on PD at -0.1 V, after 1.4 ms at 30 pA at tt, 27 °C and after
4.8 ms at 10 pA at ss, -40 °C. MRN, with its gate at the level of RST,
carries the photocurrent from VRST once PD falls a threshold below that
level. A DC probe of MRN alone with PD at 0 V gave these currents.

.. list-table:: Current of MRN at PD = 0 V, against its gate level
   :header-rows: 1

   * - Gate
     - ss, -40 °C, 1.62 V
     - tt, 27 °C, 1.62 V
     - ff, 85 °C, 1.62 V
   * - 0.5 V
     - 0.96 nA
     - 19.8 nA
     - 114 nA
   * - 0.55 V
     - 4.2 nA
     - 59.2 nA
     - 280 nA
   * - 0.6 V
     - 17.2 nA
     - 169 nA
     - 640 nA

At 0.5 V, one frame at 4 nA at ss, -40 °C still took PD to -47 mV, so the
level is 0.6 V. With PD held at VCOMP, the probe's current at ff, 85 °C,
1.62 V stayed at the 0.285 pA of the source junction for every gate level up
to 0.65 V. The params testbench measures the leakage that the level adds at
PD = VCOMP in the whole pixel as the difference of two operating points,
RST at 0 V and at 0.6 V, in ``antibloom_leakage_fa``. Only the 85 °C figure
lies above the step of the current that the operating point resolves, about
1e-18 A, so the figures at 27 °C and -40 °C are upper bounds.

In the overload frame PD stays above ground at every corner of the sign-off
run, so no junction on PD is forward-biased. ``clamp_current_na`` gives
4.99 nA to 5.02 nA, the overload and the few picoamperes of the other pixels'
clamps. The lowest PD, 34 mV at ss, -40 °C, is the corner with the least
margin.

The reset time
--------------

The reset from the clamp lifts PD by more than 1 V, and the comparator's inner
nodes settle for some microseconds after it. With a reset of 1 µs, the reset
level after a bright frame stood 0.37 mV above the one after a dark frame at
tt, 27 °C, 1.62 V, which is 55 e. The same testbench with t_reset changed gave
these lags, in electrons, the larger of the two.

.. list-table:: Lag against the reset time
   :header-rows: 1

   * - Corner
     - 1 µs
     - 2 µs
     - 3 µs
     - 4 µs
   * - tt, 27 °C, 1.62 V
     - 55.5
     - 21.2
     - 10.2
     - 6.5
   * - ff, -40 °C, 1.62 V
     -
     -
     - 8.5
     - 5.3
   * - ff, -40 °C, 1.98 V
     - 51.1
     -
     - 12.2
     - 7.3
   * - ss, -40 °C, 1.62 V
     - 40.6
     -
     -
     -
   * - ss, -40 °C, 1.98 V
     -
     -
     - 11.4
     - 6.1
   * - ff, 85 °C, 1.98 V
     - 0.27
     - 0.40
     - 0.34
     -

These were single runs of the testbench before its OUT2 calibration reached
its final form, which does not touch the reset levels. The reset time is
4 µs. The integration, trip, cpd and params testbenches start from the
operating point, where the pixel has been in reset indefinitely, so their
1 µs reset is not a reset from a discharged PD.

The complementary reset
-----------------------

``tests/test_reset_halves.tcl`` runs the photocurrent testbench on a copy of
the pixel without MRP and on one without MRN at ss, -40 °C and ff, 85 °C,
1.62 V, beside the full pixel.

.. list-table::
   :header-rows: 1

   * - Pixel
     - Corner
     - Run
     - Reset error (mV)
     - Lag (e)
     - Lowest PD (V)
   * - full
     - ss, -40 °C
     - finished
     - 0.35
     - 4.58
     - 0.034
   * - without MRP
     - ss, -40 °C
     - finished
     - 577
     -
     - 0.035
   * - without MRN
     - ss, -40 °C
     - stopped at 54.4 ms
     -
     -
     -
   * - full
     - ff, 85 °C
     - finished
     - 0.32
     - 0.14
     - 0.209
   * - without MRP
     - ff, 85 °C
     - finished
     - 400
     -
     - 0.212
   * - without MRN
     - ff, 85 °C
     - finished
     - 0.34
     - 1.61
     - -0.317

Without MRP, the nfet alone stops a body-affected threshold below its gate,
so a reset from a discharged PD leaves it at about 0.98 V at ss, -40 °C and
1.18 V at ff, 85 °C, against VRST = 1.47 V. The post script then stops on the
OUT1 transfer, and the test reads the figures from the waveforms. Without MRN,
the pfet alone resets PD to VRST, but nothing holds PD above ground. At ss,
-40 °C ngspice stopped with "timestep too small" on PD of pixel 11 at 2 pA,
at -0.10 V. At ff, 85 °C the overload frame took PD to -0.32 V. The fault
``delete_pfet_reset_error`` removes MRP in sign-off, and the reset_error row
catches it.

Findings for the readout
------------------------

The rising SEL edge pulls the floating node of the selected follower to its
column line, and the follower's channel then draws charge from its gate.

* PD of the selected row falls by about 60 mV while SEL is high and settles
  back over tens of microseconds after it falls. CDS cancels it, because
  both samples are taken with SEL high, and the testbenches read PD at the
  samples.
* HOLD of a tripped pixel floats, so it falls by ``hold_read_shift_mv``
  while its row is read, 26 mV to 54 mV at the corners of the sign-off run.
  An untripped pixel's HOLD follows VTS through the gate and does not fall.
  OUT2 must therefore be calibrated with HOLD floating, as the two freezes
  of the last frame do. A calibration with HOLD driven through the gate
  would put the handover signal of about 8 mV under an offset of 26 mV to
  54 mV.

The OUT2 read-back near the handover is the weak point of the transfer. A
pixel that trips late holds a ramp only a few millivolts above Vmin, below
the lower freeze at 0.923 V, so the calibrated line is extrapolated there,
and the step of the gate opening at a slow trip differs from that of a
freeze. Errors of 10 % and more appear at 0.5 pA to 2 pA. The handover
testbench and the OUT2 reference are the next issue's work. At 85 °C the
dark current of about 2 pA trips every pixel in the dark within 6 ms, so every
point reads from OUT2 there.
