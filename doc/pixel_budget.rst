Measured pixel budget
=====================

The dynamic range and handover SNR rows are judged on parameters that the
params testbench measures on the pixel as drawn, fed to the pixel model. This
page tells you how each parameter is measured, how CHOLD and the ramp were
chosen from those figures, and where the budget stands at every corner of the
specification. Every figure comes from one of two runs.

* The *sign-off run* is ``signoff run signoff/pixel.toml`` as ``.ci/run`` ran
  it on a clean clone of the commit that added this page, on the schematic.
* The *candidate runs* are ``signoff sim signoff/pixel.toml params
  --schematic`` at tt, ss and ff, -40 °C and 27 °C, on copies of
  ``build/xschem/pixel.spice`` with CHOLD's W and L changed and t_min at
  465 µs. They held PD and HOLD in the transient with 1e18 H, where the
  testbench now uses 1e12 H (see The testbench).

The testbench
-------------

``benches/params.sch`` holds one pixel, the column bias and 2 pF on each
column line, with VRST = VDD - 0.15 V and VCOMP = VDD - 0.70 V. signoff runs
it as two benches. The ``noise`` bench's post script
``benches/post/noise.tcl`` prints the read noise and the parts of σ_V2. The
``params`` bench's post script ``benches/post/params.tcl`` writes the measured
parameters to ``pixel.params`` in the run folder and runs ``model/pixel.tcl``
on them. Both read the run folder through ``benches/post/readout.tcl``.

The control block runs these analyses in turn.

.. list-table::
   :header-rows: 1

   * - Analysis
     - State of the pixel
     - What it gives
   * - Transient, 400 µs
     - reset until 1 µs, then 0.5 nA into PD for 20 µs and 38 pA after
     - C_pd from the charge that takes PD from VRST - 0.02 V to VRST - 0.12 V,
       as the cpd testbench takes it, and the well q_ef as the photocharge
       from the reset release to the trip (CMP through half the supply)
   * - Operating point
     - PD held at VRST
     - the dark current i_d, the DC current of the PD net
   * - AC at 10 Hz and .noise from 1 mHz to 10 GHz
     - SEL high, PD floating at VRST
     - the gain of SF1 and the noise of the OUT1 chain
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

PD and HOLD float at every noise frequency and keep their DC levels through a
1e23 H inductor from a DC source each, which is noiseless and far above the
node's impedance at 1 mHz. The transient can't start with 1e20 H or more
("timestep too small"), and at some corners of 40 °C and above it also failed
with 1e18 H, so the inductors hold 1e12 H in the transient and are raised to
1e23 H after it.
In the transient each inductor keeps the DC current of its node, so it carries
the dark current back into PD, and q_ef counts the photocharge alone.

The read noise is the OUT1 chain's noise without the diode's shot noise, times
√2 for the two CDS samples, over SF1's gain, times C_pd over q. The diode is
left out because its shot noise is the dark current's, which the model counts
in its dark floor. Integrated from 1 mHz on a floating PD it would be 4.35 mV
at tt, 27 °C, against 166 µV for the chain. The reset devices add nanovolts.
σ_V2 at HOLD is kT/C on the measured C at HOLD and the OUT2 chain's noise
over SF2's gain, taken once, because the plan budgets the OUT2 reference as a
stored calibration averaged over frames.

The dark current check compares i_d at 27 °C with js · A + jsw · P of the
drawn diode, each moved from the kit's tref of 30 °C by ngspice's temperature
law (``readout::diode_current``). The model sets no sidewall emission
coefficient, so the sidewall term takes ngspice's default of 1. The PD net
draws 1.0286 times that figure at 27 °C at every corner, within the row's
0.9 to 1.1. A copy of the sign-off run's deck at tt, 27 °C, 1.62 V with
ngspice's default gmin of 1e-12 S gave 2.79 pA, 785 times the figure.

Choosing CHOLD and the ramp
---------------------------

The ramp is one setting for every corner, Vmin = 1.0 V and ΔV2 = 0.6 V, as
the plan gives them. OUT2 stays within 1.25 % INL over it in the sign-off run.
The worst binding corner is ff with low passives, 27 °C, 1.98 V. There the
candidate runs gave these figures at t_min = 465 µs.

.. list-table::
   :header-rows: 1

   * - CHOLD (µm)
     - C at HOLD (fF)
     - DR (dB)
     - Handover SNR (dB)
     - DR1 + 20 log(ΔV2 / σ_V2) (dB)
   * - 6.7 x 6.7
     - 84.8
     - 99.22
     - 30.18
     - 129.51
   * - 8.5 x 8.5
     - 133.9
     - 99.34
     - 31.34
     - 130.84
   * - 9 x 9
     - 149.6
     - 99.22
     - 31.59
     - 130.97
   * - 9.5 x 9.5
     - 166.1
     - 99.28
     - 31.81
     - 131.26
   * - 10 x 10
     - 183.6
     - 99.23
     - 32.01
     - 131.42

CHOLD moves the handover SNR and leaves DR, and t_min trades the two one for
one. With 9.5 x 9.5 µm the one-for-one trade gives about 0.8 dB of handover SNR
margin at a DR of 100.3 dB, so CHOLD is 10 x 10 µm, the smallest of these sizes that keeps
about 1 dB. t_min is then 415 µs, 1 dB below 465 µs, and the sign-off run
gives 100.31 dB and 31.06 dB there.

Results of the sign-off run
---------------------------

.. list-table:: Binding corners, the worst point of each corner
   :header-rows: 1

   * - Corner
     - q_ef (e)
     - Read noise (e)
     - C at HOLD (fF)
     - σ_V2 (µV)
     - DR (dB)
     - Handover SNR (dB)
     - Sum (dB)
   * - tt, 27 °C, 1.98 V
     - 95,263
     - 49.06
     - 209.7
     - 219.1
     - 100.99
     - 31.37
     - 132.49
   * - ss, 27 °C, 1.98 V
     - 109,256
     - 54.83
     - 237.7
     - 212.8
     - 101.54
     - 31.65
     - 133.31
   * - ff, 27 °C, 1.98 V
     - 82,455
     - 44.05
     - 183.6
     - 226.6
     - 100.31
     - 31.06
     - 131.51

At -40 °C every corner gives at least 103.25 dB, 31.98 dB and a sum of
135.40 dB. The dynamic_range and handover_snr rows are met on the schematic.

.. list-table:: Read noise row, every corner at -40 °C and 85 °C
   :header-rows: 1

   * - Corner
     - -40 °C (e)
     - 85 °C (e)
     - OUT1 chain at 85 °C, 1.98 V (µV)
     - C_pd at 85 °C, 1.98 V (fF)
   * - tt
     - 45.74 to 45.91
     - 50.25 to 50.69
     - 181.9
     - 26.4
   * - ss
     - 51.66 to 51.68
     - 56.67 to 57.13
     - 175.5
     - 30.5
   * - ff
     - 41.09 to 41.29
     - 44.86 to 45.38
     - 189.4
     - 22.9

The read noise row misses 50 e at every ss point and at tt, 85 °C. The chain
noise is nearly the same at every corner, so the large C_pd of ss sets the
miss. It stays on ``signoff/pending`` until the chain's noise comes down.

.. list-table:: Hot rows, the worst corner at each temperature
   :header-rows: 1

   * - Temperature
     - i_d (fA)
     - DR (dB)
     - Handover SNR (dB)
     - Flag
   * - 40 °C
     - 17.5
     - 96.22 (ff, 1.98 V)
     - 30.64 (ff, 1.98 V)
     - none
   * - 55 °C
     - 95.2
     - 89.75 (ff, 1.98 V)
     - 28.72 (ff, 1.98 V)
     - none
   * - 85 °C
     - 2,049
     - 65.18 (ff, 1.98 V)
     - 0, the failing stand-in
     - ``dark_saturated``

At 85 °C the pixel collects more dark charge in 30 ms than its well, so the
model takes the low end from OUT2 and gives the handover SNR its failing
value. Both hot rows stay on ``signoff/pending``, and no attempt to reach them
is recorded yet.

The half_hold_cap fault
-----------------------

The fault ``tests/faults/half_hold_cap.patch`` halves CHOLD's area to
10 x 5 µm. Its computed cost is the drop of the handover SNR at the worst
binding corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clean (dB)
     - Whole C at HOLD halved, model (dB)
     - MiM halved, fault run (dB)
     - Cost of the fault (dB)
   * - ff, 27 °C, 1.98 V
     - 31.06
     - 29.52
     - 29.50
     - 1.56
   * - tt, 27 °C, 1.98 V
     - 31.37
     - 29.91
     - 29.91
     - 1.46
   * - ss, 27 °C, 1.98 V
     - 31.65
     - 30.27
     - 30.28
     - 1.36

The model's figure ``handover_snr_half_hold_db`` halves the whole C at HOLD.
The fault run is signoff's run of the patched copy, in which C at HOLD falls
from 183.6 fF to 94.1 fF at ff. The design keeps 1.06 dB of margin, less than
the 1.56 dB that the fault costs, so the fault fails ``spec:handover_snr`` at
ff and tt, 27 °C, and the sign-off run counts it as caught. A design whose margin
exceeds the fault's cost at every corner would let the fault pass, and CHOLD
is never shrunk to catch it.
