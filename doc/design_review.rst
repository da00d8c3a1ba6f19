Design review table
===================

TowPixel is a time-to-saturation HDR pixel for SKY130, drawn by the project's
Magic primitive library. Before any design work, the design review of the plan
found nine faults in the architecture plan, and a second review of the plan
found four more cases. Use this table when you build a part of the pixel. It
tells you, for each fault, what the plan changed and which test or signoff row
will show the fix in a run.

The table was written from the architecture plan, the design review of the plan
and the four cases of the second review. The design review's figures come from
its probe circuits on the PDK's models. The second review's figures are hand
calculations, and nothing was simulated for them. The figures given for
findings 1 to 9 come from ``signoff run signoff/pixel.toml`` and the runs
named in *Pixel schematic* and *Measured pixel budget*, on the pixel's
schematic. No layout exists yet.

The primitive library has nfet and
pfet current mirrors, common-centroid pairs, res_xhigh_po and cap_mim_m3_1
arrays, and substrate and n-well guard rings (``layout/prims/``), with the
geometry check for pairs, mirrors and rings (``layout/checks/geometry.tcl``).
A layout review of the procs found that the diffusion ends stressed the
halves of a one-row pair and the devices of a mirror unequally, which the
extraction hides because it writes no sa or sb, and that the tracks of one
half had other neighbours than its twin's. The mirrors now give every finger
its own diffusion in pairs about the row's centre, the pairs stand in two
complementary rows with crossed tracks, and the stress testbench and the
wiring check in ``benches/stress/`` show both in *TowPixel Layout Kit*,
section Diffusion-end stress. The
pixel model of the reference thesis and the plan budget script are in
``model/``, tested by ``tests/test_model.tcl``, and *Plan budget* gives the
budget they print. The comparator, pixel, column bias and 2x2 tile
are drawn in xschem (``xschem/``), and the cpd, integration, comparator, trip
and params testbenches are in ``benches/``. ``signoff/pixel.toml`` runs every
row of the specification on the schematic but the pitch and fill factor
rows, which need the layout. Each row stands on ``signoff/pending`` until the
layout exists. A key
such as ``unbuilt:bench:params`` is the pending row of a part that is not built
yet. A key such as ``pixel:spec:swing`` is signoff's row of the specification.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 12 25 7 25 28

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - 1
     - DR and handover SNR cannot both pass
     - The first plan's inputs give 29.6 dB of handover SNR at tt, 27 °C,
       1.62 V, not 31 dB. At ff with low MiM capacitance
       DR1 + 20 log(ΔV2 / σ_V2) is 129 dB, below the 130 dB that both rows
       need, so no ramp setting passes. A fixed imax with each corner's own
       well re-tunes the ramp per corner and flatters DR by 1.3 dB.
     - blocker
     - The budget is made at ff (low C), 27 °C. MS1 and MS2 are W 2 µm,
       L 1 µm, the column sink is long, the diode is 1 µm and CHOLD is about
       90 fF for about 1 dB of margin. One ramp (Vmin, ΔV2, t_min) holds for
       every corner, and imax = q_ef / t_min per corner. The planned sum is
       132 dB.
     - ``tests/test_model.tcl`` runs the first plan's inputs
       (``tests/cases/model/first_plan.params``) and gets 29.48 dB, which
       reads as 29.5 dB at one decimal. It runs the plan budget at tt and ff
       and gets the plan's figures, with a sum of 131.99 dB at ff
       (*Plan budget*). The params testbench with the model as its
       post script prints DR, SNR_h and their sum at tt, ss and ff, -40 °C
       and 27 °C, 1.62 V and 1.98 V. With CHOLD at 6.7 x 6.7 µm the sum was
       129.51 dB at ff, 27 °C, 1.98 V. The read chain was then redrawn (an
       lvt first follower, long column sinks on a filtered reference of their
       own, a larger second follower) and the ramp widened to ΔV2 = 0.7 V.
       With CHOLD at 8 x 8 µm, t_min 345 µs and the OUT2 calibration's noise
       counted, the worst figures are DR 103.58 dB (ff, 27 °C, 1.98 V),
       SNR_h 31.26 dB (ff, 27 °C, 1.62 V) and a sum of 135.00 dB, the
       design's margins of 3 dB and 1 dB (*Measured pixel budget*, section The
       design's margins).
       ``pixel:spec:dynamic_range`` and ``pixel:spec:handover_snr`` are met
       on the schematic.
   * - 2
     - The comparator's input device loads PD
     - The PD-side lvt device (W 2 µm, L 1 µm) sits in triode while PD is
       above VCOMP. C_pd is 38 fF to 40 fF against 25 fF without it, so read
       noise is 54 e to 79 e, and C_pd changes by 5 fF over the swing.
       Turning the comparator on after reset pulled PD down by 0.2 V.
     - blocker
     - The PD side adds a small capacitance that stays nearly constant (a
       small device, a bootstrapped input or a buffered copy of PD). The
       comparator stays biased through reset. C_pd is measured in the
       integration state with the comparator attached.
     - The cpd testbench on the schematic. With the PD-side device of
       W 2 µm, L 1 µm on the diode side of the load, C_pd is 27.25 fF at
       reset and 28.76 fF at the trip at tt, -40 °C, 1.62 V, against
       24.54 fF and 24.92 fF with no device on PD. The review's arrangement
       gives 38.60 fF and 50.08 fF and a PD step of -203.8 mV on enable, the
       chosen one -56.0 mV. With the lvt first follower and CPD at
       2.8 x 2.8 µm, C_pd is 20.5 fF to 28.4 fF at reset and 22.4 fF to
       29.4 fF at the trip over the sign-off run (*Pixel schematic*, section
       Photodiode capacitance).
       The noise bench refers the read noise to PD with this C_pd at tt, ss
       and ff (``pixel:spec:read_noise``, finding 3).
   * - 3
     - Read noise is above 50 e at ss, 85 °C
     - .noise of the OUT1 chain with MS1 at W 1 µm, L 0.5 µm, a 1 µA sink
       and 2 pF gave 164 µV to 188 µV, mostly 1/f, against 135 µV planned.
       At ss, 85 °C with high MiM capacitance this is 52 e to 58 e.
     - serious
     - MS1 and MS2 at W 2 µm, L 1 µm (105 µV to 111 µV in the probe) and a
       long-L column sink.
     - The noise bench (the params testbench with PD floating) with the
       column bias as drawn, at every corner, -40 °C and 85 °C, 1.62 V and
       1.98 V. With MS1 as nfet_01v8 at W 2 µm, L 1 µm the OUT1 chain gave
       153 µV to 189 µV and the read noise reached 57.13 e at ss, 85 °C,
       1.98 V. With MS1 as nfet_01v8_lvt at W 2 µm, L 1 µm, long column sinks
       of 1 / 8 µm and a filtered reference of their own, the chain is
       98.7 µV at ff, 27 °C, 1.62 V and the worst read noise is 29.23 e at
       ss, 85 °C, 1.62 V (``pixel:spec:read_noise``, met on the schematic,
       *Measured pixel budget*, section The read noise).
       ``tests/test_noise_hand.tcl`` compares the
       OUT1 density with a hand calculation.
   * - 4
     - PD is read above VDD in the reset sample
     - Reset release lifts PD by 20 mV to 40 mV and the SEL edge by 80 mV
       more. The drain-side follower then has 41 mV across it, and INL over
       0.5 V is 2.5 % to 3.2 % at ss, -40 °C and 85 °C, both supplies.
     - serious
     - Both reset devices are fed from VRST = VDD - 0.15 V and stay
       complementary, and VCOMP = VRST - 0.55 V. The probe then gave 0.24 %
       to 0.54 %.
     - The integration testbench, a transient with real RST, RST_B and SEL
       edges and the sinks on, at every corner, -40 °C and 85 °C, 1.62 V and
       1.98 V. On the schematic the worst swing is 0.6009 V at ss, 85 °C,
       1.62 V, the worst INL 1.0838 % at tt, -40 °C, 1.62 V, and the worst of
       40 samples is 0.5996 V. The drain-side select of the plan gave 12 % INL, because
       the idle column couples into PD through MS1, so the selects sit on
       the source side (*Pixel schematic*, section Row select on the source
       side). The delete_pfet_reset
       fault fails ``pixel:spec:swing`` in the sign-off run.
   * - 5
     - The comparator pair is in triode at the trip on cold corners
     - A pfet_01v8 diode load sits near 0.55 V at -40 °C and leaves the pair
       0 V to 0.1 V. The trip point moved +78 mV at ff, -40 °C, 1.62 V, so
       all 40 Monte Carlo samples would miss the ±50 mV limit.
     - serious
     - A pfet_01v8_lvt mirror load of at least 8 µm² per device, and a
       headroom of at least 0.15 V at ss and ff, -40 °C, 1.62 V.
     - The trip testbench with a pfet_01v8_lvt load of 16 µm² per device.
       The worst trip error of 40 samples is 15.844 mV at ff, -40 °C,
       1.62 V. Before the read chain changed, the nominal sample gave
       -0.62 mV at ff, -40 °C, 1.62 V.
       The comparator testbench prints the first-stage output at balance and
       the headroom, 0.585 V at ss and 0.696 V at ff, -40 °C, 1.62 V.
   * - 6
     - The comparator cannot drive the gate at 1.98 V
     - The pair's low output equals its tail, 0.82 V to 0.95 V at 1.98 V. A
       plain inverter after it drew 17.6 µA to 70 µA per pixel, and with a
       1:1 inverter the transmission gate never closed at ff, 85 °C, 1.98 V.
     - serious
     - A pfet common-source stage loaded by a sink from VBN, then an
       inverter. The probe gave rail-to-rail outputs at six corners, about
       0.3 µA per pixel and a trip error under 1.4 mV.
     - The trip testbench at 1.98 V gives 0.47 mV at ff, 85 °C and 0.41 mV
       at tt, 27 °C, with CMP and CMP_B within 4 mV of the rails, and a
       pixel supply current during integration of 0.429 µA and 0.343 µA.
       The comparator alone draws 0.18 µA to 0.41 µA over the sign-off run,
       0.41 µA at ff, 85 °C, 1.98 V.
   * - 7
     - ngspice's default gmin swamps the dark current
     - With the default gmin of 1e-12 S a PD node reads 2.3 pA of dark
       current at -40 °C and 27 °C, against 6.9 fA with gmin 1e-20. A dark
       pixel trips in 5 ms, and the diode's shot noise reads 130 times too
       high.
     - serious
     - Every configuration and every deck sets gmin to 1e-18 or lower. A
       bench figure compares the DC dark current of the extracted PD net at
       27 °C with js · A + jsw · P within 10 %.
     - ``signoff/primitives.toml`` and ``signoff/pixel.toml`` set
       ``[spice] options = "gmin=1e-18"``. The row dark_current_check of
       ``signoff/pixel.toml`` compares the DC current of the PD net at 27 °C
       with js · A + jsw · P and gets 1.0286 at every corner. With gmin
       1e-12 S a copy of the deck gave 785 times the figure.
       ``tests/test_trnoise.tcl`` sizes a trnoise source for 10 fA and
       checks its density against 3.2e-33 A²/Hz, and a kT/C source against
       .noise. The full-length benches that will use them are not built yet
       (``unbuilt:bench:photocurrent``, ``unbuilt:bench:handover``).
   * - 8
     - Dark current was understated, and the hot rows fail from about 30 °C
     - The plan scaled the diode by area and left out the sidewall term. The
       PDK gives 6.8 fA at 27 °C and 3.4 pA at 85 °C for a 1.5 µm diode. DR
       falls below 100 dB just above 28 °C to 31 °C, and at 85 °C the
       handover current q_ef / t_int - i_d is negative, which the model's
       formula cannot evaluate.
     - serious
     - i_d is taken from a DC bench of the extracted PD net. The DR and
       handover SNR rows have hot twins at 40 °C, 55 °C and 85 °C, so the
       whole failing band is measured and printed. The model handles a zero
       or negative handover current and a small negative i_d. Case 4 below
       changes the rule for a zero or negative handover current.
     - ``tests/test_model.tcl`` runs model cases at i_d · t_int of 0.99 and
       1.01 times q_ef, at i_d = 3.4 pA, at 2.0 pA and 85 °C, and at
       -0.2 fA. Each prints finite figures with its flag, and at 1.01 times
       q_ef and above the low end of DR comes from OUT2. The params testbench
       at 40 °C, 55 °C and 85 °C prints finite figures. i_d is 17.5 fA at
       40 °C and 2.05 pA at 85 °C, DR falls to 97.75 dB at 40 °C and
       66.33 dB at 85 °C, where the pixel is ``dark_saturated``
       (*Measured pixel budget*). ``pixel:spec:dynamic_range_hot`` and
       ``pixel:spec:handover_snr_hot`` are missed on the schematic and stay
       pending.
   * - 9
     - The half_hold_cap fault is caught only inside a narrow margin
     - Halving CHOLD costs about 2.4 dB of handover SNR in the fixed budget.
       A design with more margin at every corner passes with half the
       capacitor, and a logarithmic ramp would leave about 30 dB of margin.
       While the row fails on the clean copy, signoff cannot count the fault.
     - serious
     - The thesis's ramp stays the binding operating mode, and the
       logarithmic ramp is a datasheet option. CHOLD is the smallest MiM with
       about 1 dB of margin at the worst binding corner. The fault's computed
       cost is written down, the fault is listed as a miss if the finished
       design has more margin, and CHOLD is never shrunk to catch it.
     - ``tests/test_model.tcl`` computes the cost of halving CHOLD in the
       plan budget, 2.37 dB at tt and 2.42 dB at ff (*Plan budget*).
       With shot noise the logarithmic ramp gives 45.3 dB at ff, about 15 dB
       of margin, not 30 dB. The params testbench prints SNR_h with full and
       half CHOLD (``handover_snr_half_hold_db``). CHOLD of 8 x 8 µm leaves
       1.26 dB of margin at ff, 27 °C, 1.62 V, and halving the MiM costs
       2.11 dB there, so the half_hold_cap fault fails
       ``pixel:spec:handover_snr`` and the sign-off run counts it as caught
       (*Measured pixel budget*, section The half_hold_cap fault).

Cases of the second review
--------------------------

Each case concerned a part that did not exist when the review was made. The
rule it asks for is written below into the description of that part, and a
case whose part is not built yet stands on the pending list under its own key.

.. list-table::
   :header-rows: 1
   :widths: 3 35 17 15 30

   * - No.
     - Case
     - Where in the plan
     - Status
     - What covers it
   * - 1
     - The SEL edge at readout can un-trip the comparator and overwrite the
       held ramp value. The comparator has no latch, and the transmission
       gate closes whenever PD is above VCOMP. A photocurrent 5 % above
       handover trips at 28.6 ms and is only 27 mV below VCOMP at 30 ms. The
       SEL edge of finding 4 lifts PD above VCOMP, CMP goes high again and
       HOLD follows VTS. If the ramp has returned to Vmax, OUT2 reads about
       60 times too bright. No row catches it.
     - Pixel circuit, and Operation (Trip, Readout)
     - Built on the schematic. VCOMP freezes every pixel from t_int until
       the next reset, rising 30 mV at 40 V/s and then to VDD, and VTS holds
       the handover level until the freeze is complete. The handover
       testbench reads OUT2 of pixels that trip 1 % and 5 % before t_int
       after the select edge, with VTS back at Vmax, and the row
       ``sel_untrip`` holds the held value to VTS at the trip within the
       least σ_V2 of the binding points (*Handover from OUT1 to OUT2*, section
       Figures). The
       photocurrent and reset testbenches do not carry the freeze yet
       (``unbuilt:bench:photocurrent_freeze``).
     - Rule for the pixel. A global control forces every transmission gate
       open from t_int, before any SEL edge, until the next reset. A bench
       reads OUT2 for trips just before t_int.
   * - 2
     - OUT2 has no offset reference, though its errors exceed the handover
       signal. The handover signal on HOLD is 0.6 V x 465 µs / 30 ms =
       9.3 mV. The SEL edge charge of about 2 fC on a floating 90 fF HOLD is
       about 22 mV, and the threshold spread of MS2 is about 3 mV. A pixel
       tripped at handover can read about three times its value with about
       30 % spread.
     - Operation (Readout), Plan budget (σ_V2, handover SNR), Benches and
       figures
     - Built on the schematic. Every reset takes three references with
       HOLD floating, at the handover level, ten times its signal and Vmax,
       each frozen by a slow VCOMP edge as a trip freezes HOLD. A stored
       average of each over 16 frames corrects OUT2 through a straight line
       between them, and the model and the params testbench count its noise
       in σ_V2. The rows ``out2_transfer_error``, ``out2_transfer_error_mc``
       and ``handover_step`` gate the corrected transfer, and the params
       testbench prints the handover SNR that a reference in every frame
       would give (*Handover from OUT1 to OUT2*, section The OUT2 reference).
     - Rule for the readout. Each pixel gets an OUT2 reference read with HOLD
       floating at known VTS levels, and the reference is subtracted from
       OUT2. Its noise enters σ_V2. A gated figure gives the corrected OUT2
       transfer error near handover.
   * - 3
     - Dynamic range is computed from the follower's linear swing, not from
       the charge at the trip. The budget sets q_ef = C_pd · ΔV_lin, but the
       pixel trips at VCOMP. At 1.98 V a linear swing of 0.91 V makes imax
       0.91 / 0.55 times too high (+4.4 dB). At ff, 1.62 V a swing of 0.65 V
       adds 1.5 dB, more than the 1.0 dB margin.
     - Operation (VCOMP, imax), Plan budget (q_ef), Benches and figures
       (swing, params)
     - Built. The model takes q_ef from the trip and fails the
       handover when the given swing does not cover it (cases
       ``trip_past_swing`` and ``trip_at_swing`` of ``tests/test_model.tcl``).
       The integration testbench gives a swing of at least 0.6009 V in the
       sign-off run, past the trip at 0.55 V below VRST. The params testbench
       counts q_ef as the photocharge from the reset release to the trip,
       with VCOMP = VDD - 0.70 V at every corner, and the trip lies 0.5497 V
       to 0.5505 V below VRST.
     - Rule for the model and the benches. q_ef is the charge collected from
       reset release to the actual comparator trip. One VCOMP rule holds for
       all corners, and the linear swing must cover the trip point.
   * - 4
     - The hot handover row can pass at 85 °C, where the pixel has no
       handover. At 85 °C i_d is 2.0 pA and q_ef / t_int is 0.46 pA. The
       substitute iph = q_ef / t_int gives about 31 dB, which passes the
       row.
     - Temperature (model rule for zero or negative handover current)
     - Built in the model. The case ``hot_handover_85c`` of
       ``tests/test_model.tcl`` gives 0 dB, a failing value, and a substitute
       of 28.28 dB under ``handover_snr_substitute_db``. At a dark charge of
       1.01 times the well the substitute is 30.94 dB.
     - Rule for the model. When q_ef / t_int - i_d is zero or negative,
       ``params.handover_snr_db`` is a failing value, and the substitute SNR
       is printed under another name that no row uses.

Keeping the table current
-------------------------

You keep this table current. When later work adds a model, cell, bench or
fault named here, you replace its "Not built yet" entry with the name of the
test and the run that gives its figure, and its key leaves the pending list. A
change to a fix in the plan goes into the same row in the same change.
