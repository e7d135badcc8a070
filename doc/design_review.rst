.. ------------------------------------------------------------------------------
.. design_review.rst   Javel plan review findings and their cover
.. ------------------------------------------------------------------------------

===========================
Javel design review results
===========================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who had no part in it and
worked from the requirements and the plan alone. The table below lists each
fault that was shown with a failing case, its severity, the fix now in the
plan, and the run that covers it. "Exists" says whether that run is in CI yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Exists
   * - R1
     - An NMOS pass device under the PMOS mirror input has no headroom (vbp is
       0.25 V at ss_cold), so the OTA rails and I_ref falls 5% to 43% short.
     - High
     - No pass device. The OTA drives the gate line of a 7-instance replica
       whose drain feeds R_ref at vref = 0.98 V. NMOS input pair.
     - op bench at every corner: ``ref_error_pct`` and ``ota_rail_mv``
       (own rows); refloop
     - Yes
   * - R2
     - Integrating a unit's P current from edge to edge measures the
       clock-to-switch delay (0.2% to 0.6% on a cell without ISI).
     - High
     - Zero-framed patterns 000100 and 001100, charge over whole patterns, the
       complement on N.
     - tests/test_isi_charge.py (pure delay, planted tail, swapped patterns,
       missing trace); isi bench at every corner; the planted fault that
       removes make-before-break (caught by the drain excursion row, not by
       isi, see the design notes)
     - Yes
   * - R3
     - With the clock held, static benches leave the driver latches undefined,
       so .noise may see code 0 or 15 or metastable switch gates.
     - High
     - Every latch is set by .nodeset for the code, and each static bench
       prints I_P, I_N and I_dump against the code.
     - ``code_error_pct`` rows of op, noise, loop and mismatch; the fault
       ``noise_without_nodesets``
     - Yes
   * - R4
     - The mismatch budget used too small a coefficient; shared errors of the
       reference chain push unit 8's sigma to 0.8%.
     - High
     - Shared chain held to 0.35% RSS: 7-instance replica, R_ref units 2 um
       wide or more, OTA offset sigma under 1 mV.
     - mismatch bench at ss_hot and ss_cold, 30 samples, with I_ref printed
     - Yes
   * - R5
     - A pfet_01v8 cascode or switch needs its gate near 0 V at ss_cold.
     - Medium
     - Cascodes and switches are pfet_01v8_lvt; vbcas comes from a replica
       holding the source at VDSAT + 50 mV.
     - op bench: ``margin_mv`` of every source, cascode and switch, both clock
       phases, at least 50 mV (own row)
     - Yes
   * - R6
     - The headroom split was made cold, but overdrive is largest hot.
     - Low
     - The split is made at ss_hot and checked at ss_cold.
     - As R5
     - Yes
   * - R7
     - Flicker noise of the array and the TIA pair was under-budgeted.
     - Medium
     - Noise budget recomputed from the kit's coefficients, TIA pair sized for
       flicker noise and its capacitance carried into the loop.
     - noise bench printing each contribution; loop bench
     - Yes
   * - R8
     - Four clocks per code leave too little settling for the ramp.
     - Medium
     - Eight clocks per code, and the model carries latency and the Rf Cf pole.
     - ramp bench at every corner (``settle_pct``, the level's move over the
       last clock of a code, and ``agree_pct``, the model against the
       transistors at every clock edge); 8 against 12 clocks per code at
       ss_hot, run once by hand (levels within 0.022% of full scale)
     - Yes

2. Findings of the second review
================================

A second reading of the plan against the specification gave six more cases.
Each held for the plan as it was written. The table below gives the case in
brief, the fix or the state of the part, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 20 5

   * - Id
     - Failing case
     - Fix or state
     - Covering run
     - Exists
   * - S1
     - A model that takes the TIA as a linear gain adds no harmonic, so TIA
       distortion at ss_hot can pass the SNDR row while the product misses it.
     - The model takes each TIA's output against input current from a DC
       sweep of the whole channel (array, dump node and load attached) past
       the corner's full-scale current, as a fifth-order polynomial fitted
       over the working range.
     - sndr at ss_hot and ss_cold, 3 samples, and ramp at every corner
       (benches/model_blocks.spice); the planted fault ``tia_pullup_half``
       (half-width output pull-up) moves the model's THD at ss_hot through
       that sweep and is caught by the own row ``model_thd``
     - Yes
   * - S2
     - Reference noise measured at code 7 nearly cancels; at full signal it
       multiplies the tone and is left out of the SNDR.
     - The model multiplies every unit current by the reference and bias
       noise, taken from .noise at code 15 (the reference's devices, as a
       share of the code 15 output). This showed the reference to be the
       largest noise at full signal, and the reference OTA and its filter
       were changed (design notes, 2.8).
     - .noise at codes 7 and 15 in benches/model_blocks.spice; sndr at
       ss_hot and ss_cold, 3 samples
     - Yes
   * - S3
     - The TIA's output-stage current changes severalfold over the swing, so a
       mid-scale loop run can show a phase margin that code 0 does not have.
     - The loop bench runs codes 0, 7 and 15 for both TIAs and reports the
       smallest margin.
     - loop at every corner
     - Yes
   * - S4
     - A reference that never starts can pass the start-up row when "final"
       is taken from the end of the same transient.
     - Final is the healthy value vref / R_ref at the corner, and the bench
       fails when the current ends more than 1% from it.
     - startup at every corner
     - Yes
   * - S5
     - Low resistors raise the source current, so the stack is tightest at
       slow transistors with low resistors, a combination no corner visits.
     - Held: at 1.62 V, slow transistors, low resistors and 125 C the source
       margin was 47.5 mV. The vbcas margin resistor was lengthened from
       64 um to 72 um, which gives 59.4 mV there on the schematic and
       55.9 mV on the extracted array.
     - op at ss_lowres_cold and ss_lowres_hot in signoff/javel_crossings.toml
     - Yes
   * - S6
     - Whole-pattern totals hide charge that arrives one period late, such as
       source B steering by the previous period's data.
     - The isi measurement also integrates unit 8's own P and N switch
       currents per period (each source in a window centred on its active
       half) and reports the worse figure.
     - tests/test_isi_charge.py (slip case); isi
     - Yes

3. Crossed corners
==================

Beyond the four locked corners, the shortest bench of each block (op, refloop,
loop, startup) was run once at the crossings that the ranges allow, all at
1.62 V: slow transistors with low resistors at -40 C and 125 C, fast
transistors at 125 C with high and with low resistors, and sf and fs at both
temperatures. The table below lists the one failing case and how it is
covered; the figures of every crossing are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 25 35 25 15

   * - Crossing
     - Failing case
     - Fix
     - Covering run
   * - ss_lowres_hot
     - Array source margin 47.5 mV against the 50 mV row, the source still
       saturated
     - vbcas margin resistor 72 um long (was 64 um)
     - op in signoff/javel_crossings.toml, at ss_lowres_hot and
       ss_lowres_cold

4. Findings on the landed channel
=================================

The channel as landed, with the array drawn and extracted, the model and the
pointer's flow, was read by three reviewers: one on the model and its
measurements, one on the array layout and its extraction, and one on the
benches, circuits and planted faults. They read the files, ran decks of a CI
run again and built small circuits with known answers. The table below lists
each finding with its failing case, the fix or the state of the part, and the
run that covers it. Findings whose fix belongs to later work say so and are
marked as not existing yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Exists
   * - L1
     - The loop bench took Ti = -iod / (1 - iod). On an amplifier of gain
       1000 with 1 kOhm of output resistance (DC loop gain 434.8) that reads
       588.6, and every published TIA phase margin was 17 to 21 degrees too
       high.
     - High
     - Ti = iod / (1 - iod), in one include that the loop bench and a
       known-answer deck share. The gain margin is printed beside the phase
       margin and held by an own row of 10 dB. Read correctly, the TIA needed
       more Miller capacitance at 125 C with low resistors (design notes 3.8,
       3.9).
     - tests/test_loop_gain.py (DC gain 434.8, phase and gain margins of
       known loops, both orders, the old sign must miss, garbled input);
       loop at every corner (``tia_phase_margin``, ``tia_gain_margin``) and
       at three crossings in signoff/javel_crossings.toml
     - Yes
   * - L2
     - The fault that removes make-before-break was caught by isi at tt only
       (0.237% on the P whole-pattern figure), and the figure moved from
       0.030% to 0.0093% with the maximum step, so the catch was numerical.
     - High
     - The isi transient runs at reltol 1e-4 and a 2 ns maximum step,
       where two settings agree within 0.0008% at tt and 0.0002% at ss_hot.
       The fault then reads 0.0044% to 0.0076%, so isi does not catch it; it
       stays as a listed miss with its reason on signoff/pending, and the
       edges row catches it.
     - isi at every corner; the faults ``no_make_before_break``
       (edges, caught) and ``no_make_before_break_isi`` (listed miss); design
       notes 5.3 and 5.7
     - Yes
   * - L3
     - R_dump (4 um res_high_po) and C_dump (one 50 um MIM) were drawn with the
       generators' limits raised, outside the kit's rules, and no deck
       checked it.
     - Medium
     - R_dump is drawn by the kit's 2.85 um generator with the same
       squares (4.94 kOhm) and C_dump as four MIMs of 25 um (5.06 pF). No
       generator limit is raised, and the schematic follows.
     - signoff/javel_array.toml (DRC in both decks, LVS, the array's
       row); design notes 6.2
     - Yes
   * - L4
     - Each dump gate line coupled 128.7 aF to ion and 69.8 aF to iop, and the
       end cells of the steering bank differed by up to 79% in one coupling.
     - Medium
     - The dump gate line runs under the dump drain line, as far from the
       ion line of its cell as from the iop line of the next, and dummy
       steering cells close both ends of the bank. Over 30 switches the dump
       gates couple 2206.9 aF to iop and 2184.8 aF to ion, and no coupling
       varies by more than 1.37% across units.
     - ``make couplings`` (scripts/gate_coupling.py with its tests),
       part of ``make check``, holds each coupling's spread within 5%; the
       coupling table of *Javel array layout*
     - Yes
   * - L5
     - The model adds the static .noise of the array, which counts every
       source as always on with a fixed sign, and overstates the array's
       flicker noise about ninefold at -3 dBFS.
     - Medium
     - Each of the 30 sources has its own seeded generator in the model, with
       its white and flicker densities from .noise of its own stack at the
       corner and sample (B sources from a clock-low .noise), weighted for
       its half period and steered into P or N by its unit's data. The
       array's share leaves the output generator (*Javel channel model*,
       section 1).
     - ramp at every corner: ``model_noise_held`` (the model with code 7
       held and every A source on, against the block run's .noise total,
       0.5 dB); tests/test_inband_noise.py and the held-mode model test on
       tests/cases/model/params_held.txt; sndr at ss_hot and ss_cold
     - Yes
   * - L6
     - The agreement figure is set by the first edge after each code step;
       a 10 ns error in the model's delay still passes at 0.443%.
     - Medium
     - The agreement over the settled edges (the last four of each code) is
       its own figure with its own row of 0.05% of full scale; agree_pct
       keeps its locked row.
     - ramp at every corner (``model_agreement_settled``)
     - Yes
   * - L7
     - The model's charge run gives units 0 to 6 and 7 to 14 ISI of opposite
       sign, which sets all of the model's distortion.
     - Low
     - The sequence plays a second time in the same transient with the unit
       groups swapped, and each unit's figures are the mean of the two. The
       split did not follow the stimulus: units 0 to 6 keep their sign with
       either sequence, and the cause is not found (design notes 10.13). The
       worst unit ISI of each run and of the mean are printed.
     - sndr, thd and ramp (``unit_isi_worst_sequence_pct``,
       ``unit_isi_worst_swapped_pct``, ``unit_isi_worst_pct``)
     - Partly
   * - L8
     - The TIA's output-side NMOS cascode has 57 mV at ss_hot, code 0, but
       the margin row covers the array alone at code 7; the virtual-ground
       excursion budget of 60 mV is measured nowhere.
     - Low
     - The op bench judges the TIA and reference devices with the array
       at codes 0, 7 and 15 and both clock phases. The step bench measures
       the virtual-ground excursion at the 4-code steps (row of 60 mV) and
       prints the full-scale step as an overload with its recovery. The
       wider margins led to the OTA and TIA changes of design notes 2.9 and
       3.10.
     - op at every corner and at the slow, low-resistor crossings
       (``stack_margin``, 50 mV); step at every corner
       (``step_excursion``)
     - Yes

5. Findings on the plan beyond the specification
================================================

The plan's work beyond the specification (noise floor, power-down, the TIA,
reference and drivers drawn, the stereo pair) was given with the
specification to one more reviewer with no part in it. The table below lists
the five faults shown and their cover.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Exists
   * - B1
     - Moving the sources and replica to pfet_01v8_hvt but leaving the vbk
       half source in pfet_01v8 gives it 45 to 70 mV more drive; the vbcas
       sink then asks more than the replica gives, and vbcas falls below
       0.1 V at every corner.
     - High
     - Every PMOS whose gate is the gate line or vbp moved to hvt in one
       change: the 30 array sources, the 7 replica sources, the vbk and
       vbcas half sources and the four TIA bias mirrors.
     - op at every corner and at both slow, low-resistor crossings
       (``margin_mv``); mismatch, noise, startup and refloop at every corner;
       ``make crossings``
     - Yes
   * - B2
     - A full-scale step (0 to 15) gives about 110 mV at the virtual ground
       at ss_hot and asks the TIA pair for nearly its whole tail, so it
       cannot fit the 60 mV excursion budget.
     - Medium
     - The budget holds against the largest in-range step of the modulator
       (4 codes); the full-scale step is reported as an overload with its
       recovery.
     - step at every corner: ``step_excursion`` (60 mV) on the 4-code
       steps; the full-scale excursion and recovery printed
     - Yes
   * - B3
     - A pop judged against zero fails by construction, since code 7 gives
       46.7 mV of differential output.
     - Medium
     - The pop is the excursion outside the band between the settled levels
       before and after (scripts/powerdown.py).
     - powerdown at every corner: ``pop_entry`` and ``pop_exit`` (10 mV)
     - Yes
   * - B4
     - The RC filter from the gate line to vbp is no noise lever (a pole in
       the band needs about 40 MOhm with 55 uVrms of its own), and a wake-up
       row judged on the replica passes while vbp is still 87% short.
     - Low
     - The filter keeps its 875 Ohm: a quarter of it cost reference phase
       margin at ff_cold (design notes 2.11). The noise bench splits the
       reference's part at code 15 by device, and the reference was sized
       from it (14 replica sources, an lvt OTA pair at twice its tail).
       It gives 8.1 uVrms at ss_hot against the 5 uVrms aimed at, which
       stands on signoff/pending with its analysis. Wake-up is judged on
       I_P + I_N + I_dump.
     - noise at every corner (``reference_code15``, 5 uV at ss_hot, on
       signoff/pending); powerdown at every corner (``wakeup``, 200 us)
     - Partly
   * - B5
     - A clocked wake-up at every corner is ten times the ramp's transistor
       clocks, on a CI that already passes its aim.
     - Medium
     - Wake-up and pop run in CI with the clock held and the latches set;
       clocked runs are make targets. Each bench's CPU time is in the design
       notes, and the whole run is held to 170 CPU-minutes.
     - The whole CI run of 4a1fa50 with the powerdown bench at every corner
       (design notes, run cost); ``make wakeup`` for the clocked cycle. That
       run took 50.5 minutes and 292 CPU-minutes, so the aim of 30 minutes
       and 170 CPU-minutes is missed
     - Partly

6. Findings on the hvt array and its repairs
============================================

The hvt array and the repairs of sections 4 and 5 were read by three more
reviewers with no part in them: one on the circuits and benches in ordinary
operation and at the limits, one on the drawn array and its extraction, and
one on the measurements, the model and the documents. They ran single benches
at one corner in their own clones and one whole CI run on a clean clone. The
table below lists each finding with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Exists
   * - L9
     - The sources drew their supply along 0.37 um metal1 tap rows fed by
       single vias. The drop moved full scale by 1.2% to 1.7% and spread the
       units by 0.1% to 0.14% against the mean shift, unseen by
       capacitance-only extraction.
     - High
     - Metal4 vdda straps over the 16 gaps between source columns with via
       arrays into every tap row, hung from a metal4 bar that joins both
       rails. The vdda net's resistance comes from Magic's resistance
       extraction of a flat copy, and the array bench runs with and without
       it (design notes 6.16 to 6.20).
     - array_supply in signoff/javel_array.toml at tt, ss_hot and ff_cold
       (``supply_full_scale``, 0.1%; ``supply_unit_spread``, 0.05%); the
       fault ``no_vdda_straps``; tests/test_supply_network.py
     - Yes
   * - L10
     - The start-up bench's run from zero began at the analog nodesets,
       because ngspice-45 starts nodes at their .nodeset values under uic.
     - High
     - The run from zero zeroes every analog and driver nodeset, ramps the
       pointer inputs with the supplies, and reads 1000 us if any saved
       node's first sample is above 10 mV. On the old deck the check read
       901.7 mV at tt (design notes 5.11, 5.12).
     - startup at every corner; the eight crossings, run once with
       ``signoff sim`` (design notes 7.3)
     - Yes
   * - L11
     - scripts/step_response.py passed a flat record with 0 mV of excursion.
     - Medium
     - The script fails unless each hold's settled differential level moves
       by its code step within a third of it, with the right sign.
     - tests/test_step_response.py (flat record, half-size steps, swapped
       outputs, a missing step, a full-length garbled record); step at every
       corner
     - Yes
   * - L12
     - loop.spice and model_blocks.spice solved each code from the previous
       code's guess, since alterparam acts at the next reset.
     - Low
     - A reset follows each alterparam. The loop figures moved by 0.05 deg
       at tt, and the code 15 output of model_blocks by less than 1 uV
       (design notes 5.14, 10.7).
     - loop at every corner; ramp and sndr
     - Yes
   * - L13
     - The model's single pole and delay decayed 0.457 a clock where the
       transistors decay 0.35 to 0.49, so agreement was set by the first
       edge after a step (0.376% at ss_hot) and settled edges missed by
       0.126%.
     - Medium
     - Two real poles behind one delay for each TIA, fitted to a one-unit
       step of the closed loop at the clock edges in the block run of the
       same corner and sample. The ramp prints the first-edge and the
       settled-edge agreement beside agree_pct (design notes 10.6).
     - ramp at every corner (``agree_first_pct``, ``agree_settled_pct``);
       tests/test_agree.py. The settled-edge row belongs to the full-signal
       noise work.
     - Partly
   * - L14
     - model_charges.spice ran at reltol 1e-3 and 10 ns while the isi bench
       had moved to 1e-4 and 2 ns.
     - Medium
     - One include of the isi transient serves both decks (design notes 10.8).
     - isi at every corner; ramp and sndr
     - Yes
   * - L15
     - The coupling check summed sources A and B, halving the spread of a
       switch, and the extracted netlist dropped the dummy pairs'
       capacitance on iop and ion.
     - Low
     - Each switch's couplings and A minus B of every unit are printed, and
       every switch's spread is held within 5%. The dummies are kept with
       their own diffusion (design notes 6.21, 6.22).
     - ``make couplings`` in ``make check``; tests/test_gate_coupling.py,
       tests/test_pex_netlist.py
     - Yes
   * - L16
     - Figures quoted in the pending list and the documents did not come
       from the runs named beside them, and the garbled step test passed
       whatever the garble.
     - Low
     - Every quoted figure is taken again from the run that it names; the
       garbled step test uses a full-length record that passes unchanged.
     - tests/test_step_response.py; README and datasheet from the whole CI
       run they name
     - Yes
   * - L17
     - No planted fault showed the isi row catching anything.
     - Medium
     - The fault ``source_b_from_flop_a``: each unit's source B takes its
       gating from flop A, so B steers by the previous period's data. The
       isi row reads about 49.5% at every corner. The make-before-break twin
       stays as a listed miss (design notes 5.3, 5.15).
     - isi at every corner under both faults
     - Yes
   * - L18
     - A clean-clone CI run took 84 minutes, 49 of them in the faults, where
       the model fault ran the sndr bench's six runs one after another.
     - High
     - The model fault aims at an own row on the model's THD at ss_hot, one
       run. The small configurations run beside the channel's, and the
       sparser TIA sweep and the step transient in place of .ac shorten the
       block runs (design notes 8, 10.9, 10.10).
     - The time of the whole CI run (design notes, run cost)
     - Yes

7. Findings on the plan's drawing, stereo and line-driver sections
==================================================================

The plan's sections on drawing the TIA, reference and drivers, the stereo
pair and the line driver were given with the specification to one more
reviewer with no part in them. The table below lists the five faults shown.
None of these parts is built yet, so each is marked as not existing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Exists
   * - B6
     - 1.77 mA, two TIAs grown by 140 uA each and a 0.8 mA line driver come
       to 2.85 mA quiescent, over the 2.8 mA row, and the driver's virtual
       ground above the TIA outputs makes each TIA sink current rather than
       source it.
     - High
     - No class-A growth of the TIAs. The channel with its line driver is
       budgeted while playing, javel_line at most 0.8 mA with its DC feed,
       and the TIA output NMOS's margin at 0.30 V joins the op rows.
     - typ with javel_line attached (``supply_current``); op
     - No
   * - B7
     - The line-out noise budget left out the amplifier. At ss_hot 97.5 dB
       leaves 0.9 uVrms input-referred, and at ss_cold only an
       nfet_01v8_lvt input pair leaves its tail headroom.
     - High
     - The plan names the input flavour, the amplifier's share of the noise
       and a capacitor across each feedback resistor; where the current does
       not close the budget, the row is set where it lands, with its split.
     - The line driver's noise bench at every corner
     - No
   * - B8
     - Pulling the line pins to ground in power-down steps each external
       3 kOhm node by 0.68 V and puts 50 to 61 mV across an AC-coupled load
       with 10% capacitors.
     - High
     - The line pins go to high impedance in power-down, the class-AB bias
       comes up before the common-mode loop, and the first power-up ramps
       slowly or states its pop.
     - A pop bench with 9 uF and 11 uF precharged by .ic, judged at each
       external node and their difference
     - No
   * - B9
     - Full scale follows the array's vdda against the replica's at about
       0.8% a mV, so a drop check on one block cannot see the drop that sets
       full scale and channel match, and an .ac crosstalk run on ideal
       supplies passes by construction.
     - Medium
     - One vdda star for the replica and both arrays, other currents on
       separate straps, the reference between the channels; the drop check
       on the stereo pair's drawn vdda; gain match split into a systematic
       0.02 dB and a recorded random sigma; crosstalk with the supply
       network's resistances.
     - The stereo pair's configuration; the array's own drop is checked now
       (L9)
     - No
   * - B10
     - The stereo pair in the typ bench alone would take 34 minutes on one
       thread.
     - Medium
     - The locked rows stay on one channel. The stereo pair gets a
       configuration of short benches, the two channels playing tones is a
       recorded make target, and no fault runs on a stereo bench.
     - The stereo pair's configuration and the CI time
     - No
