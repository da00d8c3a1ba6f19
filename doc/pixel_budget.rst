Measured pixel budget
=====================

The dynamic range and handover SNR rows are judged on parameters that the
params testbench measures on the pixel as drawn, fed to the pixel model. This
page tells you how the read chain was redrawn to close the budget with the
design's margins, how each parameter is measured, how each size was chosen
from measured figures, and where the budget stands at every corner of the
specification. Every figure comes from one of these runs.

* The *sign-off run* is ``signoff run signoff/pixel.toml`` as ``.ci/run`` ran
  it on a clean clone of the commit that added this page, on the schematic.
* The *first sign-off run* is the same command as ``.ci/run`` ran it on a
  clean clone of commit a6dfb86, on the schematic before the change (CHOLD
  10 x 10 µm, Vmin 1.0 V, ΔV2 0.6 V, t_min 415 µs).
* The *candidate runs* are the params, integration and cpd testbenches on
  copies of the cell netlists with the changes that each table names, run with
  the header of signoff's decks (the same models, corner files, gmin and
  temperature) and the project's post scripts. Unless a table says otherwise
  they keep Vmin 1.0 V, ΔV2 0.6 V and t_min 415 µs.

The design's margins
--------------------

The rows need a dynamic range of 100 dB and a handover SNR of 30 dB at every
binding corner (tt, ss and ff, -40 °C and 27 °C, 1.62 V and 1.98 V). The
design keeps 3 dB of margin on the first and 1 dB on the second, so at one
ramp setting for every corner it needs DR of 103 dB and a handover SNR of
31 dB, a sum DR1 + 20 log(ΔV2 / σ_V2) of 134 dB, and read noise of 40 e or
less. σ_V2 counts the OUT2 reference, a stored calibration averaged over
N = 16 frames, which adds σ_V2 / √N.

.. list-table:: Worst binding point of each figure
   :header-rows: 1

   * - Figure
     - Target
     - First sign-off run
     - Sign-off run
     - Where, sign-off run
   * - Read noise, every temperature
     - 40 e
     - 57.13 e (ss, 85 °C, 1.98 V)
     - 29.23 e
     - ss, 85 °C, 1.62 V
   * - DR
     - 103 dB
     - 100.31 dB
     - 103.58 dB
     - ff, 27 °C, 1.98 V
   * - Handover SNR
     - 31 dB
     - 31.06 dB
     - 31.26 dB
     - ff, 27 °C, 1.62 V
   * - Sum
     - 134 dB
     - 131.51 dB
     - 135.00 dB
     - ff, 27 °C, 1.98 V

The first sign-off run had no stored calibration in σ_V2. Counted as in the
sign-off run, it costs 0.26 dB of handover SNR and of the sum.

What changed
------------

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
     - Why
   * - MS1
     - nfet_01v8, 2 / 1 µm
     - nfet_01v8_lvt, 2 / 1 µm
     - the lvt model's flicker noise is lower, and its lower threshold lifts
       OUT1 by about 0.15 V, which gives a long column sink its headroom
   * - MR1, MR2
     - nfet_01v8_lvt, 1 / 0.15 µm
     - nfet_01v8_lvt, 2 / 0.15 µm
     - less drop at the top of each output's range
   * - MS2
     - nfet_01v8, 2 / 1 µm
     - nfet_01v8, 4 / 2 µm
     - a quarter of the flicker noise, and its gate adds to C at HOLD
   * - CPD
     - 3 x 3 µm
     - 2.8 x 2.8 µm
     - C_pd within the stretch bound of 30 fF at ss, -40 °C
   * - CHOLD
     - 10 x 10 µm
     - 8 x 8 µm
     - the smallest size tried that keeps the margins, and it fits the pitch
   * - Column sinks
     - nfet_01v8 4 / 2 µm on VBN
     - nfet_01v8 1 / 8 µm on VBS
     - about a third of the transconductance for their current
   * - Column bias
     - one reference into VBN
     - a second reference for the sinks, and a low-pass of ten
       res_xhigh_po segments and a MiM on each bias line
     - the reference devices' noise no longer reaches the column lines
   * - Ramp
     - Vmin 1.0 V, ΔV2 0.6 V, t_min 415 µs
     - Vmin 0.9 V, ΔV2 0.7 V, t_min 345 µs
     - as wide as SF2 allows, then t_min puts the sum's surplus on DR

The testbench
-------------

``benches/params.sch`` holds one pixel, the column bias and 2 pF on each
column line, with VRST = VDD - 0.15 V and VCOMP = VDD - 0.70 V at every
corner. signoff runs it as two benches. The ``noise`` bench's post script
``benches/post/noise.tcl`` prints the read noise and the parts of σ_V2. The
``params`` bench's post script ``benches/post/params.tcl`` writes the measured
parameters to ``pixel.params`` in the run folder and runs ``model/pixel.tcl``
on them. Both read the run folder through ``benches/post/readout.tcl``.

.. list-table::
   :header-rows: 1

   * - Analysis
     - State of the pixel
     - What it gives
   * - Transient, 400 µs
     - reset until 1 µs, then 0.5 nA into PD for 20 µs and 38 pA after
     - C_pd from the charge that takes PD from VRST - 0.02 V to VRST - 0.12 V,
       as the cpd testbench takes it, and the well q_ef as the photocharge
       from the reset release to the actual trip (CMP through half the supply)
   * - Operating point
     - PD held at VRST
     - the dark current i_d, the DC current of the PD net
   * - AC at 10 Hz and .noise from 1 mHz to 10 GHz
     - SEL high, PD floating at VRST
     - the gain of SF1, the noise of the OUT1 chain, and its spectrum
       ``out1_spectrum.raw``
   * - AC at 10 Hz
     - PD held 0.2 V below VCOMP, so the gate is open, SEL low, HOLD floating
       at the handover level Vmin + ΔV2 · t_min / t_int
     - C at HOLD as it is when the gate opens
   * - AC at 10 Hz and .noise from 1 mHz to 10 GHz
     - as above with SEL high
     - the gain of SF2 and the noise of the OUT2 chain
   * - DC sweep of HOLD from Vmin to Vmin + ΔV2
     - as above
     - INL of OUT2 over the ramp

The ramp and the calibration are parameters of the testbench (``v_min``,
``dv2``, ``t_min``, ``t_int`` and ``calibration_frames``), printed to
``ramp.txt`` and read from there by the post scripts. PD and HOLD float at
every noise frequency and keep their DC levels through a 1e23 H inductor from
a DC source each. The transient can't start with 1e20 H or more, so the
inductors hold 1e12 H in the transient and are raised after it. The well is
taken to the actual trip with the one VCOMP rule above, so no corner gets a
threshold of its own.

The read noise
--------------

The row's figure is the OUT1 chain's noise without the diode's shot noise,
integrated from 1 mHz to 10 GHz, times √2 for the two CDS samples, over SF1's
gain, times C_pd over q. The diode is left out because its shot noise is the
dark current's, which the model counts in its dark floor.

Beside it the noise bench prints ``read_noise_cds_e``, the same chain
spectrum weighted by the CDS transfer 4 sin²(π f T), with T the time between
the reset sample and the signal sample, t_int = 30 ms, and
``read_noise_flicker_share_pct``, the part of the difference between the two
figures, in e², that comes from the 1/f parts of the devices.

.. list-table:: Read noise, sign-off run
   :header-rows: 1

   * - Corner
     - Row's figure (e)
     - CDS-weighted (e)
     - 1/f share of the difference
   * - ss, 85 °C, 1.62 V, the worst
     - 29.23
     - 27.29
     - 100 %
   * - tt, 85 °C, 1.62 V
     - 25.40
     - 23.75
     - 100 %
   * - ff, -40 °C, 1.98 V, the least
     - 19.53
     - 17.21
     - 100 %

The CDS weighting removes the 1/f noise below about 1 / (π T), 10 Hz, which
the row's method keeps from 1 mHz on. For white noise the weighting averages to
2, the row's √2 squared, so the whole difference is 1/f noise at every corner.

The chain's noise by device
---------------------------

The OUT1 chain at ff, 27 °C, 1.62 V with PD floating, from the per-device
totals of the noise analysis in the sign-off run's params folder at that point.
The first column is the circuit before the change, from a candidate run on
its netlists.

.. list-table::
   :header-rows: 1

   * - Device
     - Before (µV)
     - Now (µV)
     - Now, 1/f and thermal parts (µV)
   * - MS1, first follower
     - 118.6
     - 75.1
     - 45.6, 59.6
   * - column sink
     - 84.3
     - 48.5
     - 23.0, 42.7
   * - MTAIL, comparator tail
     - 28.3
     - 30.8
     - 21.0, 22.6
   * - MINP, comparator input
     - 19.2
     - 20.4
     - 8.4, 18.6
   * - MSREF, sink reference
     - none
     - 15.1
     - 14.2, 5.3
   * - MR1, select
     - 10.3
     - 10.0
     - 2.6, 9.5
   * - MREF, comparator reference
     - 90.4
     - 7.8
     - 7.3, 2.7
   * - OUT1 chain
     - 175.0
     - 98.7
     -

Before the change the sinks hung on VBN, so the comparator reference's noise
reached every column line. The OUT2 chain at the same point is 84.9 µV, of
which MS2 gives 73.5 µV and its sink 40.2 µV. ``tests/test_noise_hand.tcl``
compares the OUT1 density at 1 kHz, device by device, with a hand calculation
from the operating point and the PDK's noise parameters.

ngspice gives no noise to the body of the PDK's res_xhigh_po, because the
model writes that resistance as an expression of its own voltage. The bias
strings and the filters' resistors are therefore noiseless in every figure
above. ``tests/test_resistor_noise.tcl`` shows the gap on one segment, whose
noise is 0.17 % of 4kTR, and lists it as a miss. It also runs the params
testbench at tt, 27 °C, 1.62 V with each segment replaced by a linear
resistor of the same value, which raises the OUT1 chain from 93.82 µV to
94.84 µV and the OUT2 chain from 83.38 µV to 83.88 µV. A source-degenerated sink would put such a resistor
in series with each column's current, so the sinks are long devices instead.

Choosing the read chain
-----------------------

The column sink
~~~~~~~~~~~~~~~

Candidate runs with the first follower as it was (nfet_01v8, 2 / 1 µm).

.. list-table::
   :header-rows: 1

   * - Sink
     - OUT1 chain, ff, 27 °C, 1.62 V (µV)
     - Read noise there (e)
     - Read noise, ss, 85 °C, 1.98 V (e)
     - Sum, ff, 27 °C, 1.62 V (dB)
   * - 4 / 2 µm on VBN, as before
     - 175.0
     - 43.61
     - 57.13
     - 131.86
   * - 1 / 8 µm on its own reference
     - 137.9
     - 34.15
     - 44.07
     - 133.92
   * - 4 / 2 µm with 100 kΩ at its source, on its own reference
     - 127.8
     - 31.72
     - 40.16
     - 134.51
   * - 4 / 2 µm with 200 kΩ at its source, on its own reference
     - 125.6
     - 31.15
     - 39.48
     - 134.66

The degenerated sinks look best, but their resistor's noise is missing from
the figure, and with the nfet follower they cost the swing at ss, -40 °C,
1.62 V. With 100 kΩ and MS2 at 4 / 2 µm the integration testbench gave a swing
of 0.543 V at 2.00 % INL there, and with MS1 at 4 / 1 µm 0.496 V at 2.22 %,
which misses the swing and INL rows.

The first follower
~~~~~~~~~~~~~~~~~~

A larger follower lowers its flicker noise, but its gate adds to C_pd, and
the read noise is counted in electrons. Candidate runs with the 100 kΩ sink.
The lvt rows also have both filters and MS2 at 4 / 2 µm, which leave the OUT1
chain within a few µV.

.. list-table::
   :header-rows: 1

   * - MS1
     - C_pd, ff, 27 °C, 1.62 V (fF)
     - Read noise there (e)
     - Read noise, ss, 85 °C, 1.98 V (e)
     - Swing and INL, ss, -40 °C, 1.62 V
   * - nfet_01v8, 2 / 1 µm
     - 23.61
     - 31.72
     - 40.16
     - 0.543 V, 2.00 %
   * - nfet_01v8, 4 / 1 µm
     - 27.07
     - 31.96
     - 39.04
     - 0.496 V, 2.22 %
   * - nfet_01v8, 3 / 1.5 µm
     - 27.40
     - 32.98
     - 40.38
     -
   * - nfet_01v8, 2 / 2 µm
     - 26.54
     - 33.26
     - 41.17
     -
   * - nfet_01v8, 4 / 2 µm
     - 32.45
     - 38.27
     - 45.63
     -
   * - nfet_01v8_lvt, 1 / 1 µm
     - 21.95
     - 23.10
     - 31.95
     - 0.571 V, 0.83 %
   * - nfet_01v8_lvt, 2 / 1 µm
     - 23.36
     - 21.38
     - 29.44
     - 0.613 V, 0.81 %
   * - nfet_01v8_lvt, 2 / 2 µm
     - 25.47
     - 25.54
     - 32.85
     - 0.575 V, 0.84 %

The PDK's nfet_01v8_lvt has a flicker coefficient noia of 9e41 against 2.5e42
for nfet_01v8, and with MS1 at 2 / 1 µm the chain fell from 127.8 µV to
85.6 µV at the same C_pd. MS1 is nfet_01v8_lvt, 2 / 1 µm.

The sink again, with the lvt follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Candidate runs with MS1 nfet_01v8_lvt 2 / 1 µm, MR1 and MR2 2 / 0.15 µm,
MS2 4 / 2 µm, CPD 2.8 x 2.8 µm, CHOLD 10 x 10 µm, both filters, Vmin 0.9 V and
ΔV2 0.7 V.

.. list-table::
   :header-rows: 1

   * - Sink on its own reference
     - OUT1 chain, ff, 27 °C, 1.98 V (µV)
     - Read noise, ss, 85 °C, 1.98 V (e)
     - Sum, ff, 27 °C, 1.98 V (dB)
     - Swing and INL, ff, -40 °C, 1.62 V
   * - 4 / 2 µm with 100 kΩ at its source
     - 93.1
     - 25.45
     - 136.75
     - 0.647 V, 0.83 %
   * - 1 / 4 µm
     - 113.9
     - 32.65
     - 135.76
     - 0.647 V, 0.83 %
   * - 0.5 / 8 µm
     - 98.9
     - 27.47
     - 136.49
     - 0.577 V, 1.21 %
   * - 1 / 8 µm (chosen)
     - 101.2
     - 28.54
     - 136.36
     - 0.647 V, 0.91 %
   * - 2 / 8 µm in two fingers
     - 105.0
     - 29.91
     - 136.15
     - 0.647 V, 0.81 %

The 1 / 8 µm sink keeps the swing of the degenerated one with no resistor in
the column's current. The 0.5 / 8 µm sink is quieter by 2.3 µV but gives up
0.07 V of swing at ff, -40 °C.

The ramp and the second follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Vmax = Vmin + ΔV2 must stay below VDD at 1.62 V, so ΔV2 grows only by lowering
Vmin, where the column sink runs out of headroom, and the top of the ramp is
held back by the select MR2. Candidate runs with MS1 nfet_01v8_lvt 2 / 1 µm,
the 100 kΩ sink, both filters and CHOLD 10 x 10 µm give the INL of OUT2 over
the ramp at ss, -40 °C, 1.62 V.

.. list-table::
   :header-rows: 1

   * - MS2 and MR2
     - Vmin, ΔV2 (V)
     - OUT2 INL, ss, -40 °C, 1.62 V
     - Sum, ff, 27 °C, 1.98 V (dB)
   * - nfet_01v8 4 / 2 µm, MR2 1 µm wide
     - 1.0, 0.6
     - 1.48 %
     - 136.32
   * - nfet_01v8_lvt 4 / 2 µm, MR2 1 µm wide
     - 1.0, 0.6
     - 12.1 %
     - 136.72
   * - nfet_01v8_lvt 4 / 2 µm, MR2 2 µm wide
     - 1.0, 0.6
     - 8.33 %
     - 136.72
   * - nfet_01v8 4 / 2 µm, MR2 2 µm wide
     - 1.0, 0.6
     - 0.40 %
     - 136.32
   * - as above
     - 0.95, 0.65
     - 0.34 %
     - 137.02
   * - as above (chosen)
     - 0.9, 0.7
     - 0.28 %
     - 137.67
   * - as above, with MR1 2 µm wide
     - 0.85, 0.75
     - 0.43 %
     - 138.31
   * - as above
     - 0.8, 0.8
     - 0.88 %
     - 138.85

The lvt follower lifts OUT2 so far that MR2 leaves saturation at the top of
the ramp. The handover lies at the foot of the ramp, so the foot's gain
decides Vmin. A DC sweep of HOLD on the chosen circuit at ss, -40 °C, 1.62 V
gave a gain of 0.817 from 0.91 V to 0.96 V and 0.804 from 0.86 V to 0.91 V,
against 0.840 in the middle of the ramp. Vmin = 0.9 V keeps the foot within
3 % of the middle, so ΔV2 is 0.7 V. The top, 1.56 V to 1.61 V, is 0.778.

The photodiode capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the lvt follower C_pd reached 31.2 fF at reset and 32.1 fF at the trip
at ss, -40 °C, 1.62 V (cpd testbench), past the stretch bound of 30 fF.
Candidate runs with the lvt follower, MR1 and MR2 2 µm wide, the 100 kΩ sink,
Vmin 0.9 V, ΔV2 0.7 V and CHOLD 10 x 10 µm:

.. list-table::
   :header-rows: 1

   * - CPD (µm)
     - C_pd at reset and at the trip, ss, -40 °C, 1.62 V (fF)
     - Read noise, ss, 85 °C, 1.98 V (e)
     - Sum, ff, 27 °C, 1.98 V (dB)
   * - 3 x 3
     - 31.17, 32.15
     - 27.55
     - 137.71
   * - 2.8 x 2.8 (chosen)
     - 28.36, 29.33
     - 25.47
     - 137.01
   * - 2.7 x 2.7
     - 27.03, 27.99
     - 24.49
     - 136.66

The bias filters
~~~~~~~~~~~~~~~~

Each bias line takes its reference through ten res_xhigh_po_0p35 segments of
L 17.5 µm and a MiM capacitor to VSS, 30 x 30 µm on VBN and 50 x 50 µm on VBS.
The gates draw no current, so each line sits at its reference's voltage.
``tests/test_column_filter.tcl`` measures each filter's corner and its settling
after power-up against hand figures at tt, 27 °C. The corner is that of the
current from the reference into the bias line, set by the ten segments and the
reference node's own resistance with the MiM. The settling runs from a supply
ramp of 1 µs from 0 V until the line stays within 1 mV of its DC value.

.. list-table::
   :header-rows: 1

   * - Line
     - Corner at 1.62 V and 1.98 V
     - Settling at 1.62 V and 1.98 V
   * - VBN, 30 x 30 µm, 1.82 pF
     - 65.4 kHz, 65.8 kHz
     - 16.0 µs, 15.9 µs
   * - VBS, 50 x 50 µm, 5.03 pF
     - 21.3 kHz, 21.6 kHz
     - 50.1 µs, 49.9 µs
   * - Read bandwidth, OUT1 over PD
     - 1.46 MHz, 1.90 MHz
     -

Each corner lies at least 22 times below the read bandwidth, and both lines
settle in well under a frame after power-up. The resistor's own noise on each
capacitor is kT/C, 29 µV on VBS, which reaches OUT1 through the sink's gm
over the column's conductance, about a third. Below its corner each filter
passes its reference's 1/f noise, which is why MSREF still shows in the table
of the chain's noise. The candidate runs above had twenty segments in each filter.
With ten, the OUT1 chain at ff, 27 °C, 1.62 V is 98.7 µV in both.

Choosing CHOLD and t_min
------------------------

With the read chain chosen, CHOLD trades pixel area against the sum, and t_min
trades DR against the handover SNR one for one. Candidate runs of the params
testbench with the chosen read chain (twenty segments in each filter), Vmin
0.9 V and ΔV2 0.7 V at all twelve binding points for each CHOLD, then the
model on their parameters at each t_min. The worst DR was always at ff, 27 °C, 1.98 V and the
worst handover SNR at ff, 27 °C, 1.62 V.

.. list-table::
   :header-rows: 1

   * - CHOLD (µm)
     - C at HOLD, ff, 27 °C (fF)
     - σ_V2 there, before calibration (µV)
     - DR and handover SNR at t_min 340 µs (dB)
     - DR and handover SNR at t_min 350 µs (dB)
   * - 7 x 7
     - 101.8
     - 228.8
     - 103.70, 30.33
     - 103.45, 30.57
   * - 7.5 x 7.5
     - 114.8
     - 217.7
     - 103.70, 30.75
     - 103.45, 30.99
   * - 8 x 8
     - 128.7
     - 207.8
     - 103.70, 31.14
     - 103.45, 31.38
   * - 8.5 x 8.5
     - 143.5
     - 199.1
     - 103.70, 31.50
     - 103.45, 31.74
   * - 8.9 x 8.9
     - 155.9
     - 192.7
     - 103.70, 31.77
     - 103.45, 32.01
   * - 10 x 10
     - 193.2
     - 177.8
     - 103.70, 32.44
     - 103.45, 32.68

At 7 x 7 µm no t_min gives both 103 dB and 31 dB. At 7.5 x 7.5 µm both hold
only from about 352 µs to 367 µs, with 0.2 dB to spare at best. At 8 x 8 µm
they hold from about 336 µs to 367 µs, and at 345 µs the runs give 103.58 dB
and 31.26 dB. CHOLD is 8 x 8 µm, the smaller size with a window twice as wide,
because the layout's parasitics will move both figures by tenths of a dB.
t_min is 345 µs. The trip testbench's photocurrent follows, so that PD falls
at least at the imax rate of 0.55 V in 345 µs.

CHOLD and CPD in the pitch
~~~~~~~~~~~~~~~~~~~~~~~~~~

``layout/checks/mim_pitch.tcl`` draws both capacitors at the schematic's sizes
with ``prim::mim_array`` in a 15 x 15 µm cell, tiles the cell 2 x 2 at its
pitch, and runs Magic's full DRC on the array and on a flat copy.
``tests/test_mim_pitch.tcl`` runs it on the design and on cases past each
bound.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Placement
     - CHOLD in one corner and CPD beside it, each capm 0.77 µm from the cell
       edges beside it
   * - DRC errors, array and flat copy
     - 0, 0
   * - Photodiode window, 1 µm diode with 0.5 µm around it
     - clear of met3, capm and met4
   * - Largest square CHOLD beside a 3 x 3 µm CPD
     - 8.92 µm, set by capm.11 (1.34 µm from capm to unrelated met3) across
       the cell edge

Each capacitor has its own met3 bottom plate, so the plates of abutting cells
keep capm.11 between them, 0.77 µm on each side of the edge. The check draws
no transistor and no routing, so it shows only that the plates fit.

Results of the sign-off run
---------------------------

.. list-table:: Binding corners, the worst point of each corner
   :header-rows: 1

   * - Corner
     - q_ef (e)
     - C at HOLD (fF)
     - σ_V2 with calibration (µV)
     - DR (dB)
     - Handover SNR (dB)
     - Sum (dB)
   * - tt, 27 °C
     - 85,183 (1.98 V)
     - 145.9
     - 203.5 (1.62 V)
     - 104.49 (1.98 V)
     - 31.72 (1.62 V)
     - 136.37 (1.98 V)
   * - ss, 27 °C
     - 98,465 (1.98 V)
     - 164.7
     - 194.1 (1.62 V)
     - 105.42 (1.98 V)
     - 32.15 (1.62 V)
     - 137.73 (1.98 V)
   * - ff, 27 °C
     - 74,154 (1.98 V)
     - 128.7
     - 214.1 (1.62 V)
     - 103.58 (1.98 V)
     - 31.26 (1.62 V)
     - 135.00 (1.98 V)

At -40 °C every corner gives at least 110.43 dB, 32.37 dB and a sum of
143.01 dB. The dynamic_range and handover_snr rows are met on the schematic
with the design's margins.

.. list-table:: Hot rows, the worst corner at each temperature
   :header-rows: 1

   * - Temperature
     - i_d (fA)
     - DR (dB)
     - Handover SNR (dB)
     - Flag
   * - 40 °C
     - 17.5
     - 97.75 (ff, 1.98 V)
     - 30.78 (ff, 1.98 V)
     - none
   * - 55 °C
     - 95.2
     - 90.63 (ff, 1.98 V)
     - 28.60 (ff, 1.98 V)
     - none
   * - 85 °C
     - 2,049
     - 66.33 (ff, 1.98 V)
     - 0, the failing stand-in
     - ``dark_saturated``

The handover SNR now holds at 40 °C. The dark current of the diode sets the
rest of the hot band, and both hot rows stay on ``signoff/pending``.

The budget against the plan
---------------------------

ff with low passives, 27 °C, 1.62 V, the plan's worst binding corner. The
measured figures before the change are the probe of the architecture's budget
(CHOLD 6.7 x 6.7 µm, t_min 465 µs). The figures now are the sign-off run's,
with C_pd and the OUT1 chain from the noise post script run on its params
folder at that point.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Plan
     - Measured before
     - Measured now
   * - C_pd at reset
     - 22.5 fF
     - 23.6 fF
     - 21.1 fF
   * - Well q_ef
     - 77,200 e
     - 84,356 e
     - 75,934 e
   * - OUT1 chain noise, PD floating
     - 105 µV
     - 173 µV
     - 98.7 µV
   * - Read noise at PD
     - 25 e
     - 43.2 e
     - 21.6 e
   * - C at HOLD
     - 80 fF
     - 85.1 fF
     - 128.7 fF
   * - σ_V2 at HOLD, with calibration
     - 259 µV
     - 280 µV, without
     - 214.1 µV
   * - ΔV2
     - 0.60 V
     - 0.60 V
     - 0.70 V
   * - DR, handover SNR
     - 101.0, 30.9 dB
     - 99.6, 30.3 dB
     - 103.75, 31.26 dB
   * - Sum
     - 132.0 dB
     - 130.0 dB
     - 135.18 dB

The half_hold_cap fault
-----------------------

The fault ``tests/faults/half_hold_cap.patch`` halves CHOLD's area to
8 x 4 µm. Its cost is the drop of the handover SNR at the worst binding corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clean (dB)
     - Whole C at HOLD halved, model (dB)
     - MiM halved, fault run (dB)
     - Cost of the fault (dB)
   * - ff, 27 °C, 1.62 V
     - 31.26
     - 28.91
     - 29.16
     - 2.11
   * - tt, 27 °C, 1.62 V
     - 31.72
     - 29.41
     - 29.65
     - 2.07
   * - ss, 27 °C, 1.62 V
     - 32.15
     - 29.88
     - 30.12
     - 2.03

The model's figure ``handover_snr_half_hold_db`` halves the whole C at HOLD.
In the fault run C at HOLD falls from 128.7 fF to 71.3 fF at ff. The design
keeps 1.26 dB of margin, less than the 2.11 dB that the fault costs, so the
fault fails ``spec:handover_snr`` at ff and tt, 27 °C, and the sign-off run
counts it as caught. CHOLD was chosen for the margins and the pitch, never to
catch the fault.
