Hold droop
==========

When PD falls through VCOMP, the comparator closes the transmission gate
MTN and MTP, and CHOLD keeps the ramp VTS on the node HOLD until the row is
read. The pixel reads a held level V as the photocurrent of a trip at
t_sat = t_min · ΔV2 / (V - Vmin), so a change dV of HOLD between the trip and
the read gives a relative photocurrent error of dV / (V - Vmin). A pixel
that trips before t_min holds Vmax = Vmin + ΔV2, and its error is dV / ΔV2.
A pixel at the handover trips at t_int and holds only
ΔV2 · t_min / t_int = 8.05 mV above Vmin, so the same dV weighs 87 times as
much there.

The hold droop testbench measures dV for a bright pixel that holds Vmax for
a whole 30 ms frame, the longest hold that the pixel sees.

The testbench
-------------

``benches/droop.sch`` holds one pixel with its own column bias, 2 pF on
OUT1 and OUT2 and 0.5 V on the two spare sinks, as the params testbench
does, and runs with gmin at 1e-18. A current source of 100 pA on the inner
net ``xdut.pd`` lights the pixel for the whole frame, so that it trips well
before t_min at every corner and PD then rests on the anti-blooming clamp.

.. list-table:: The frame, times from the start of the run
   :header-rows: 1

   * - Event
     - Time
   * - reset, RST at VDD and RST_B at 0 V, VRST at VDD - 0.15 V
     - 0 to t_reset = 4 µs
   * - release, RST falls to the anti-blooming level of 0.6 V and the ramp starts
     - t_reset
   * - VTS at Vmax = 1.6 V, then Vmin + ΔV2 · t_min / t (the reference thesis, equation (35))
     - until t_reset + t_min, then until the freeze
   * - freeze, VTS holds at Vmin + ΔV2 · t_min / t_int and VCOMP rises by 30 mV at 100 V/s, then steps to VDD
     - t_reset + t_int = 30.004 ms, VDD at 30.304 ms
   * - VTS back at Vmax
     - 30.354 ms
   * - SEL high for t_select = 30 µs, the signal read
     - 30.424 ms to t_read = 30.454 ms

The handover testbench freezes at 40 V/s over 30 mV and reads 0.9 ms after t_int (*Handover from OUT1 to OUT2*, section The frame). This testbench keeps the earlier freeze at 100 V/s and its read 0.45 ms after t_int, so its droop spans 0.45 ms less of the frame. VCOMP is VDD - 0.70 V until the freeze. SEL stays low until the read, and
the read's SEL edge steps HOLD down, so the testbench reads HOLD just
before that edge. VTS is back at Vmax by then, so the fall and the return of
the ramp couple into HOLD by equal and opposite steps.

The control block runs two transients from the same operating point. The
first runs to 50 µs past t_min in steps of at most 2 µs and writes
``trip.txt`` (time, pd, cmp, hold, supply), because the comparator's edge
sets no breakpoint and a long step passes over it. The second runs the
whole frame in steps of at most 50 µs, with the pwl corners as breakpoints,
and writes ``droop.txt`` (time, pd, cmp, hold, vts, vcomp, sel, supply). It
prints t_reset, t_min, t_int, v_min, dv2, t_read and t_select into
``setting.txt``. At ff, 85 °C, 1.62 V a second run with steps of at most
5 µs moved the droop by 0.02 %. One run takes 2.1 s of ngspice CPU time on
the 8-core machine that other runs shared, at that point with the models
that signoff writes.

The figures
-----------

``benches/post/droop.tcl`` reads the three files and prints these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``hold_droop_mv``
     - HOLD 10 ns before the read's SEL edge less HOLD at t_min after the middle of the RST edge, negative when HOLD falls
   * - ``droop_error_imax_pct``
     - 100 · droop / ΔV2, the photocurrent error of a pixel that holds Vmax
   * - ``droop_error_handover_pct``
     - 100 · droop / (ΔV2 · t_min / t_int), the error that a droop of the same size gives at the handover
   * - ``trip_time_us``
     - time from the middle of the RST edge to CMP falling through VDD / 2, from the first transient
   * - ``held_level_v``
     - HOLD at t_min after the release
   * - ``droop_span_ms``
     - time between the two readings of HOLD

The handover figure is a bound. A pixel at the handover trips at t_int and
is read soon after, so it droops only for the short time to its read, and
it holds the handover level, not Vmax, where the leakage differs. No bench
measures that droop yet. The figure gives the error that a droop of the
size measured here would cause at the handover.

The script fails with one line on stderr and exit status 1 when a file or a
column is missing, a value is garbled, a setting is not positive, the
read's SEL edge does not follow t_min, a run ends early, CMP is not high at
the release, the pixel trips at or after t_min or never, CMP rises back to
VDD / 2 between t_min and the read, SEL reaches VDD / 2 before the read, or
HOLD at t_min lies more than 50 mV from Vmax. The trip lifts HOLD by 2.0 mV
to 4.3 mV in the runs below, so a held level further off means that the
pixel did not hold Vmax.

Figures over corners and temperatures
-------------------------------------

The table below comes from ``signoff sim`` of this testbench on the
schematic, one point for each command, for example

.. code-block:: sh

   signoff sim build/droop/pixel_droop.toml droop --schematic --corner ff --at temp=85 --at vdd=1.62

where ``build/droop/pixel_droop.toml`` was a private copy of the pixel
configuration that includes the locked limits and holds this testbench
alone, with one stretch row on ``droop.droop_error_imax_pct``. The work
tree was uncommitted at that point, on base commit caafbf2. Once the
testbench is in ``signoff/pixel.toml``, the same point is
``signoff sim signoff/pixel.toml droop --schematic --corner ff --at temp=85 --at vdd=1.62``.
signoff's ff corner has low R and C, and ss high R and C.

The pixel gained MB1 and MB2 on the followers' sources after these runs, and
the table was not run again. The sign-off run that CI makes prints the
current figures.

.. list-table:: Droop and photocurrent errors on the schematic
   :header-rows: 2

   * - Corner
     - Temperature
     - Droop
     -
     - Error at imax
     -
     - Error at the handover, bound
     -
   * -
     - °C
     - 1.62 V, mV
     - 1.98 V, mV
     - 1.62 V, %
     - 1.98 V, %
     - 1.62 V, %
     - 1.98 V, %
   * - tt
     - -40
     - 0.016
     - 0.0126
     - 0.0023
     - 0.0018
     - 0.1989
     - 0.1569
   * - tt
     - 27
     - -0.1087
     - -0.0191
     - -0.0155
     - -0.0027
     - -1.3502
     - -0.2378
   * - tt
     - 40
     - -0.5033
     - -0.0794
     - -0.0719
     - -0.0113
     - -6.2521
     - -0.986
   * - tt
     - 55
     - -2.5114
     - -0.3368
     - -0.3588
     - -0.0481
     - -31.198
     - -4.1841
   * - tt
     - 85
     - -31.348
     - -2.9899
     - -4.4783
     - -0.4271
     - -389.42
     - -37.142
   * - ss
     - -40
     - 0.0064
     - 0.0052
     - 0.0009
     - 0.0007
     - 0.0794
     - 0.065
   * - ss
     - 27
     - -0.0853
     - -0.0125
     - -0.0122
     - -0.0018
     - -1.0592
     - -0.1559
   * - ss
     - 40
     - -0.4245
     - -0.0691
     - -0.0606
     - -0.0099
     - -5.2733
     - -0.8583
   * - ss
     - 55
     - -2.1449
     - -0.2974
     - -0.3064
     - -0.0425
     - -26.644
     - -3.6946
   * - ss
     - 85
     - -28.077
     - -2.65
     - -4.011
     - -0.3786
     - -348.78
     - -32.919
   * - ff
     - -40
     - 0.0089
     - 0.0062
     - 0.0013
     - 0.0009
     - 0.1107
     - 0.0767
   * - ff
     - 27
     - -0.1295
     - -0.0209
     - -0.0185
     - -0.003
     - -1.6088
     - -0.2601
   * - ff
     - 40
     - -0.6135
     - -0.089
     - -0.0876
     - -0.0127
     - -7.6205
     - -1.1057
   * - ff
     - 55
     - -3.0226
     - -0.3803
     - -0.4318
     - -0.0543
     - -37.548
     - -4.7237
   * - ff
     - 85
     - -35.366
     - -3.3897
     - -5.0523
     - -0.4842
     - -439.33
     - -42.108

Every point tripped between 117.89 µs and 162.29 µs after the release and
held 1.6020 V to 1.6043 V at t_min.

At 85 °C and 1.62 V HOLD falls by 28 mV to 35 mV, a photocurrent error of
-4.0 % to -5.1 % at imax, at every corner alike, so it is a junction
leakage, whose models carry no process corner. At 1.98 V the droop is about
a tenth of that. At 1.62 V Vmax lies only 20 mV below VDD, so the drain
junction of MTP in its n-well at VDD is nearly unbiased. As HOLD falls, that
junction's reverse current into HOLD grows and offsets more of the leakage
out of HOLD through MTN's drain. At 1.98 V it is near its full value from
the start. A probe of MTN, MTP and MS2 alone at the bias of a held pixel
(ff with nominal C, 85 °C, 1.62 V, not one of the tests) gave 0.285 pA out
of HOLD through MTN at every HOLD from 1.55 V to 1.6 V, and 0.076 pA into
HOLD through MTP at 1.6 V, 0.166 pA at 1.575 V and 0.214 pA at 1.55 V. The
droop is therefore set by the difference of two junctions, and the drain
areas of the layout will change it.

At -40 °C HOLD rises by 0.005 mV to 0.016 mV. At tt, -40 °C, 1.62 V it rises
over the first 15 ms and stays flat after that, and the run does not show
the cause.

The hand comparison
-------------------

``tests/test_droop_hand.tcl`` runs the testbench at ff (low R and C, with
the models that signoff writes), 85 °C, 1.62 V, where the droop is largest.
It then runs ``tests/cases/droop/hold_leakage.sp`` on the same models, a
tripped pixel whose PD and HOLD are held by 1e23 H inductors from DC
sources, PD 0.2 V below VCOMP and VTS at the handover level. It takes C at
HOLD from the imaginary part of the admittance for an AC current into HOLD
at 1 kHz, and the DC leakage out of HOLD from the current of the holding
source at HOLD levels 2.5 mV apart from Vmax + 10 mV down to Vmax - 80 mV.

.. list-table:: Hand comparison at ff, 85 °C, 1.62 V
   :header-rows: 1

   * - Quantity
     - Value
   * - C at HOLD
     - 127.30 fF
   * - leakage out of HOLD at Vmax, at the held level, at the read level
     - 0.2092 pA, 0.2314 pA, 0.1043 pA
   * - droop of the testbench
     - -35.3664 mV
   * - C dV/dt = -i_leak(V) integrated from the held level over the span
     - -35.4825 mV
   * - i_leak(Vmax) · (read - t_min) / C
     - -49.4287 mV

The leakage falls by 54.9 % over the droop at 1.62 V, so a constant leakage
overstates the droop by 40 %. The test holds the integrated figure to the
testbench within 15 %, and lists the constant-leakage figure as a miss. C
doubled gives -21.184 mV and falls outside the 15 %. With the leakage's sign
swapped HOLD rises by 5.708 mV to the top of the leakage table, where the
integration stops, and falls outside too. The span
taken from the release instead of t_min is only 1.1 % longer and falls
inside, so the test lists it as a miss. VTS sits at the handover level in
the DC runs, and over the 30 ms the ramp spends all but its first 2.4 ms
within 0.1 V of Vmin. The same test compares the trip time with the charge
of C_pd from VRST to VCOMP over 100 pA (120.16 µs against 118.44 µs, within
10 %), the held level with Vmax within 10 mV, and both error figures with
the droop.

``tests/test_droop_post.tcl`` tests the post script on synthetic runs that
it writes into its build folder: a known droop of each sign, trips just
inside and just past t_min, a late trip, no trip, CMP low at the release,
CMP and SEL just below and just above VDD / 2 with the higher bump first
and last, a held level just inside and just past 50 mV from Vmax, short
runs, and missing, garbled and wrong inputs.

Rows
----

The testbench is not in ``signoff/pixel.toml`` yet. Both error figures miss
a -3 % bound at 85 °C, 1.62 V, and the handover bound misses it from 40 °C
up at 1.62 V and at 55 °C and 85 °C at 1.98 V.
