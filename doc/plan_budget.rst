Plan budget
===========

The plan budget of the architecture splits the dynamic range and the handover
SNR between the parts of the pixel. ``model/budget.tcl`` recomputes it with the
pixel model from the plan's own inputs, so you can see which parameter moves
which row. Every figure below comes from this run on the commit that added this
page.

.. code-block:: sh

   tclsh model/budget.tcl model/budget/plan_tt.params model/budget/plan_ff.params model/budget/plan_tt_85c.params

The columns are tt at 27 °C, ff with low MiM capacitance at 27 °C, and tt at
85 °C with the 2.0 pA of dark current that the plan's Temperature section
expects. The inputs are the plan's, and nothing here was simulated.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt, 27 °C
     - ff (low C), 27 °C
     - tt, 85 °C
     - Moved by
   * - Well q_ef
     - 85,821 e
     - 77,239 e
     - 85,821 e
     - c_pd, v_reset, v_trip
   * - Read noise at PD
     - 27.3 e
     - 24.5 e
     - 27.3 e
     - sigma_out1, gain_sf1, c_pd
   * - Dark floor
     - 46.1 e
     - 44.6 e
     - 865.9 e
     - i_d, t_int, read noise
   * - DR1, well over floor
     - 65.32 dB
     - 64.70 dB
     - 0 dB, flagged
     - well, i_d, t_int, read noise
   * - σ_V2 at HOLD
     - 247.8 µV
     - 259.2 µV
     - 265.2 µV
     - c_hold, sigma_sf2, temperature
   * - imax = q_ef / t_min
     - 29.57 pA
     - 26.61 pA
     - 29.57 pA
     - well, t_min
   * - DR
     - 101.58 dB
     - 100.97 dB
     - 64.56 dB
     - well, t_min, i_d, t_int, read noise
   * - Handover SNR
     - 31.28 dB
     - 30.88 dB
     - 0 dB, flagged
     - t_min, ΔV2, σ_V2, well, i_d, read noise
   * - Handover SNR, CHOLD halved
     - 28.91 dB
     - 28.46 dB
     - none
     - as above
   * - DR1 + 20 log(ΔV2 / σ_V2)
     - 133.00 dB
     - 131.99 dB
     - 67.09 dB
     - well, i_d, t_int, read noise, ΔV2, σ_V2

The worst column for DR, handover SNR and their sum at 27 °C is ff with low
MiM capacitance, as the plan says. At 85 °C the pixel trips in the dark
(``dark_saturated``), so the low end of DR comes from OUT2 and the handover SNR
row gets its failing value.

Halving CHOLD costs 2.37 dB of handover SNR at tt and 2.42 dB at ff. That is
the computed cost of the half_hold_cap fault for the plan's budget. The plan
has 0.88 dB of margin at ff, so the fault fails the row there.

Where the budget differs from the plan
--------------------------------------

Every figure of the plan's table matches the budget script at the precision
the plan gives it. These figures of the plan's text and of the reviews do not.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan
     - Budget script
     - Why
   * - Handover SNR with the logarithmic ramp
     - about 55 dB
     - 45.72 dB at tt, 45.26 dB at ff
     - The plan's formula ΔV2 / (σ_V2 · ln(imax / i_h)) keeps only the held
       output's noise, which gives 55.28 dB at tt. At the handover the shot and
       read noise of the collected charge is 2.22 fA against 0.79 fA of held
       noise, so it sets the figure. The margin of the logarithmic ramp that
       finding 9 of the design review puts at about 30 dB is therefore about
       15 dB.
   * - Handover SNR of the first plan (finding 1)
     - 29.6 dB
     - 29.48 dB
     - The model takes the handover photocurrent as q_ef / t_int - i_d, as
       the plan defines it. With q_ef / t_int alone the same inputs give
       29.58 dB. Both read as 29.5 dB to 29.6 dB at one decimal.
   * - Substitute SNR at 85 °C (second review, case 4)
     - about 31 dB
     - 28.28 dB
     - The review does not write down the inputs of its figure, so the cause
       is not known. At a dark charge of 1.01 times the well the model's
       substitute is 30.94 dB, which would pass the row, so the rule of case 4
       still matters.
   * - Top end of DR
     - imax = q_ef / t_min
     - imax - i_d
     - The brightest photocurrent is the ramp current less the dark current,
       as in equation (9) of the thesis. At 27 °C this moves DR by less than
       0.01 dB.

The budget measured on the pixel's schematic, with the params testbench and
the resized CHOLD, is in *Measured pixel budget*.
