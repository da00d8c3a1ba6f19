Handover noise
==============

At the handover a pixel trips at about t_int, and OUT2 reads the ramp level
that HOLD took at the trip. Two noises move that level. The shot noise of
the photodiode's current 2q(iph + i_d) moves the trip time and with it the
ramp level, and the kT/C noise of CHOLD adds to the level when the
transmission gate opens. The pixel model gives the SNR of the held output as
equation (23) of the reference thesis. The handover noise run gives a second
figure for it from transient noise in the handover testbench, and you compare
the two.

The run
-------

``benches/noise/handover_noise.tcl`` first runs the params testbench at tt,
27 °C, 1.62 V and its post script, which give the well, the dark current,
CHOLD, the handover current and the model's figures at that corner. It then
writes one deck for each seed from the handover testbench's netlist and the
cell netlists at the same corner, runs ngspice on one thread in a folder per
seed, at most three at once, and reads every folder back with the handover
testbench's own read-back.

.. list-table:: Changes of the handover testbench in each deck
   :header-rows: 1

   * - Change
     - Why
   * - ``.param frames=2`` and ``.option seed``
     - two frames give 8 samples a run, 4 pixels in each frame
   * - every point at 1.05 times its pixel's handover current, trip share 1
     - every pixel trips just before t_int and OUT2 reads it
   * - trip windows of 500 µs, share 0.02
     - shot noise spreads the trip by about 97 µs, and the read-back refuses a trip outside its fine steps
   * - a trnoise current on each PD, sized from 2q(iph + i_d) with ``trnoise::amplitude``
     - the photodiode's shot noise
   * - a trnoise voltage added to VTS while the ramp runs, √(3/2) · √(kT / CHOLD) rms
     - the kT/C of the sampled level
   * - a gate that switches both on just before the frames
     - the calibration times each well without noise, and the references in each reset stay free of noise as a stored reference averaged over many frames would be

Every trnoise source steps every 20 µs. The photodiode integrates for about
29 ms, so only its noise far below 50 kHz counts, and there the source's
density is 2q(iph + i_d). trnoise joins its samples by straight lines, so at
a random time between two samples it keeps 2/3 of its variance on average,
and the trips spread over several steps. The VTS source is therefore
√(3/2) times √(kT / CHOLD), so that the level sampled at the trip carries
kT/C. The run prints the source's rms at even times over the integration,
which checks the factor, and the noise that VTS carried at each trip, the
trip level less the ramp without noise.

ngspice-45 takes the seed but draws a new trnoise sequence on every run, as
the trnoise test shows. The seeds name the folders and the decks, and a
second run of the same seeds gives other samples.

The figures
-----------

Each sample is one pixel in one frame. Its error is the OUT2 read-back over
its photocurrent less 1. The spread is the rms of the errors about the mean
of their pixel and frame over the seeds, which takes away each point's fixed
read-back error, with the degrees of freedom the samples less the 8 points.
A run of one seed has no mean for each point, and its spread is taken
about the mean of every sample with 7 degrees of freedom. The SNR is
20 log(1 / spread). Its 1-sigma band comes from the chi-square
spread of the variance for those degrees of freedom.

The model gives three figures at 1.05 times the handover current.

.. list-table:: Model figures
   :header-rows: 1

   * - Figure
     - Terms
   * - simulated
     - the shot term 2q(iph + i_d) · t_sat of the thesis and kT/C of CHOLD, without SF2's noise, the calibration and the read noise
   * - Poisson
     - the same with the shot variance q(iph + i_d) · t_sat of the charge count
   * - every term
     - every term of ``handover_snr_db``

The check compares the transient SNR with the simulated figure within
1.5 dB, because that figure holds the same noises as the deck. The
transient carries the Poisson shot noise, and the model's shot term is twice
that, but at the handover kT/C sets the figure, so the Poisson figure lies
only a little above the simulated one. The params testbench's
``handover_snr_db`` at the handover current is given for reference.

Result of the long run
----------------------

The long form ran once, with 15 seeds. The simulations ran on base commit 1984846 and the read-back on base commit
a78b01b, which changed only post scripts and tests. Both times the work tree
also held uncommitted documentation and this run's own new files.

.. list-table:: Long run at tt, 27 °C, 1.62 V
   :header-rows: 1

   * - Figure
     - Value
   * - samples, seeds 101 to 115
     - 120
   * - degrees of freedom of the spread
     - 112
   * - mean photocurrent
     - 484.78 fA
   * - spread of the read-back
     - 1.834 %
   * - transient SNR
     - 34.73 dB
   * - its 1-sigma band
     - 34.11 dB to 35.27 dB
   * - model, simulated terms
     - 33.70 dB
   * - model, Poisson shot noise
     - 33.82 dB
   * - model, every term
     - 32.12 dB
   * - ``handover_snr_db`` of the params testbench at the handover current
     - 31.71 dB
   * - transient less the simulated model
     - 1.03 dB, within the check

The model's figures with every term and with the simulated terms differ by
1.58 dB.
SF2's noise takes 1.33 dB of it and the calibration over 16 frames 0.25 dB,
and the read noise of 24.5 electrons moves the figure by less than 0.01 dB.
The transient cannot carry these terms, so the run checks the model's shot
and kT/C terms and its transfer from the trip to the read-back, not its SF2
and calibration terms.

The run also splits the spread into its two sources.

.. list-table:: The two noises in the long run
   :header-rows: 1

   * - Figure
     - Run
     - Expected
   * - trip spread
     - 0.322 %
     - 0.337 %, 1 / √(well in electrons)
   * - VTS source at even times over the integration
     - 168.2 µV
     - 168.5 µV, √(kT / CHOLD)
   * - VTS noise at the trips
     - 155.2 µV
     - the same

The source matches kT/C, and the trips fall evenly over the source's steps,
so the sizing holds. The noise at the trips comes out 8 % low, about 1.2
spreads, and that shortfall sets most of the distance from the model. Two runs of one seed each, a trial and the short form, drew
125 µV and 86 µV there, so a longer run would tell whether the shortfall is
more than chance.

Running it
----------

You run the long form from the top of the project with

.. code-block:: sh

   tclsh benches/noise/handover_noise.tcl long 101,102,103,104,105,106,107,108,109,110,111,112,113,114,115

It writes the params run into ``build/tests/handover_noise_long``, each seed
into ``build/handover_noise/long/seed_N`` and the samples into
``build/handover_noise/long/samples.txt``, and prints the figures as
name = value lines. With ``--reread`` before the folder name it reads the
folders of an earlier run back without ngspice. The figure of the VTS
source at even times in the long run came from a reread, because the script
gained it while the seeds ran. It stops with one line on stderr and exit status 1 when
the params run or a seed fails, a params figure is missing or garbled, the
seed list is empty or garbled, the handover netlist lacks one of the places
it changes, or a sample has no read-back.

The short form
--------------

``tests/test_handover_noise.tcl`` runs seed 1 and prints its SNR as a
note. It takes about 150 s of CPU time, 13 s of it in the params testbench,
because the trnoise sources shorten the steps of the frames. It gates on the
run completing with a read-back for every sample, on the deck carrying the
sources as sized, on the model figure at the handover matching the params
testbench's, on the VTS source at even times within 10 % of kT/C, and on the
SNR, the VTS noise at the trips and the trip spread each lying within five
spreads of the chi-square band for one seed around the simulated model,
kT/C and the Poisson trip spread. For the SNR that band runs from 7.9 dB
below to 21.1 dB above the model, so it catches a broken run, not a small
error. It also checks the sizing against
``trnoise::amplitude`` and kT/C computed in the test, the statistics against
tabled values, and the refusals of a missing or garbled params figure and of
an empty or garbled seed list.

What the run leaves out
-----------------------

The transient holds no noise of SF2, the comparator or the reset, and no
calibration noise. The model's SF2 and calibration terms are in
``handover_snr_db`` alone, and the run does not measure them.
