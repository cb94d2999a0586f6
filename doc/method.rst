Method
======

wearpath feeds every transistor's gate through its own DC source, so that you can apply any set of threshold shifts without touching the kit's models. It derives each cell's arcs from the cell's function, simulates every arc with ngspice fresh and with every NMOS or every PMOS shifted by 50 mV, and forms per-state tables from the rows that ngspice prints. From these tables and a stress file it writes aged libraries, after a check against ngspice at points that no grid simulated. This page describes that method as it is built, so that you can judge how far the tables can be trusted. The last section holds the rules that the parts not built yet must follow.

Gate sources
------------

Each transistor gets a DC source in series with its gate, named ``VSH_`` and the transistor's name (``VSH_X3`` for ``X3``). A positive value always degrades the device. Fresh runs hold every source at 0. A netlist may also be written with shifts in its sources, as the aged netlists are. A deck over such a netlist sets each source to its written value plus the shift of the condition, so a fresh condition keeps the written shifts and never resets them to 0.

============  ===========================  =========================================
device        source, positive node first  effect of a positive value dV
============  ===========================  =========================================
NMOS          gate to inner gate           the inner gate sits dV below the gate, so Vth rises by dV
PMOS          inner gate to gate           the inner gate sits dV above the gate, so \|Vth\| rises by dV
============  ===========================  =========================================

Threshold-shift check
---------------------

``wearpath vth`` shows you that the sources move the threshold as intended. It takes one transistor of each model from the kit's inv_1, drawn as the flavour draws it, and places it on a bench with its bulk tied to its source. At each shift of 0, 10, 50 and 100 mV it sweeps \|Vgs\| from 0 to the supply in 1 mV steps with \|Vds\| held at 0.05 V. The threshold is the \|Vgs\| at which the drain current first reaches 100 nA times W/L. The check finds it by linear interpolation between the last point below that current and the first point at or above it.

Each shift must move \|Vth\| by its own size to within 2 mV, in the degrading direction. A source of the wrong sign moves \|Vth\| the other way, twice the step from where it should be, and fails. The hvt devices are these.

=============================  ======  ======  ==============
model                          W (um)  L (um)  current (nA)
=============================  ======  ======  ==============
sky130_fd_pr__nfet_01v8        0.65    0.15    433
sky130_fd_pr__pfet_01v8_hvt    1.0     0.15    667
=============================  ======  ======  ==============

The check writes ``build/vth/CORNER/FLAVOUR.csv`` and exits with 1 when any shift misses. The devices of svt and lvt stand on the pending list until those flavours are built.

Arcs and side states
--------------------

wearpath takes the arcs from the function of each output, as the kit's Liberty gives it. For each input that the function reads, it tries every assignment of the other inputs that the function reads. The assignments in which the output follows the input are the arc's side states. A state is ``positive_unate`` when the output rises with the input and ``negative_unate`` when it falls, and an arc whose states differ in sense is ``non_unate``.

Each side state keeps its own tables. Where an arc has more than one state, each state gets its own timing group with ``when`` and ``sdf_cond`` (for example ``B1&!B2`` and ``B1 == 1'b1 && B2 == 1'b0``). One more group without ``when`` holds, at every point, the slowest state. Each of its four tables (``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition``) takes its own maximum, so a delay and a transition at one point may come from different states. An arc with one state gets a single group without ``when``. A three-state output follows its own rules (section Three-state outputs).

One function, ``ageing.cell_models``, builds every library's cells from the stored tables (section Sensitivity tables), the fresh library as the age of zero shift. The characterise stage writes the tables, reads them back and writes the fresh library from them, so the group rules, the capacitance rule and alpha and beta stand in one place. ``tests/test_library_writer.py`` holds the fresh library and the samples to those that the earlier writer made from the same tables, entry for entry.

Non-unate arcs
~~~~~~~~~~~~~~

mux2i_2's S to Y and each input of fa_1 to SUM are non-unate. S raises Y where A0 is 1 and A1 is 0, and lowers it where A0 is 0 and A1 is 1. SUM follows an input where the other two inputs are equal and turns against it where they differ, so each SUM arc has two states of each sense.

=============  ==========================  ==========================  ===============
arc            positive_unate states       negative_unate states       group without
                                                                       ``when``
=============  ==========================  ==========================  ===============
mux2i_2 S-Y    ``A0&!A1``                  ``!A0&A1``                  ``non_unate``
fa_1 A-SUM     ``!B&!CIN``, ``B&CIN``      ``!B&CIN``, ``B&!CIN``      ``non_unate``
fa_1 B-SUM     ``!A&!CIN``, ``A&CIN``      ``!A&CIN``, ``A&!CIN``      ``non_unate``
fa_1 CIN-SUM   ``!A&!B``, ``A&B``          ``!A&B``, ``A&!B``          ``non_unate``
=============  ==========================  ==========================  ===============

Each state's group carries the sense of its own state, so every group with ``when`` is unate. Its ``cell_rise`` comes from the input edge that raises the output in that state, which is the input's rise in a positive state and its fall in a negative one. The group without ``when`` is ``non_unate``, and each of its tables takes, point by point, the slowest state of either sense. Its ``cell_rise`` is therefore the slowest rising output whichever input edge causes it. ``tests/test_ageing.py`` holds the pick with the slower state of each sense in turn and in both orders of the states.

The kit writes each of these arcs as two groups without ``when``, one ``positive_unate`` and one ``negative_unate``, and writes no state group. wearpath's state groups of one sense carry the same edges as the kit's group of that sense, split by the levels of the other inputs, and its group without ``when`` merges the kit's two. ``signoff`` compares every group that wearpath writes with the kit's tables of the same pin pair for its kit median. In the reference table of a signoff run on the build of the CI run on commit c8d9108, which held fa_1 (``models/reference.tt_025C_1v80.csv`` under signoff's output folder), each state group of mux2i_2's S to Y was paired with the kit's group of its own sense, and the group without ``when`` with the kit's ``positive_unate`` group, the slower of the kit's two at the entries read. The kit median of that run was 16.362 % over 30804 entries, against the specification's plain 25 %, and covered 11748 entries of fa_1 and 5184 of mux2i_2. Their own medians were 20.88 % and 22.17 %, the two highest of the eight cells, whose others lie between 6.99 % (nand2_1) and 15.24 % (buf_8). Most entries of both cells lay below the kit's, 10433 of 11748 for fa_1 and 5106 of 5184 for mux2i_2. In the same run all 195 of fa_1's and 75 of mux2i_2's signoff items against fresh ngspice runs passed.

A fa_1 SUM delay is held to a second simulation in ``tests/test_full_adder.py``. The test runs the characteriser's own deck for A to SUM in the states ``!B&!CIN`` (SUM follows A) and ``B&!CIN`` (SUM turns against A) at the middle point of the first grid, 0.1225 ns and 8.822 fF, and writes a deck for each state and edge by hand, apart from the template and its cubic crossings. It holds each delay that the state's ``cell_rise`` or ``cell_fall`` table takes to its hand deck within 1 % or 0.5 ps. Each state's two entries lie more than twice that apart, so a swapped edge or sense misses. In the CI run on commit 4edcd66 the characteriser gave 173.776 and 408.680 ps for ``!B&!CIN`` (A rising and falling) and 301.747 and 435.480 ps for ``B&!CIN``, and the hand decks 173.782, 408.713, 301.713 and 435.457 ps. fa_1 stands outside the CI sample (README, section Budget), so the test runs that deck itself rather than read the build's tables.

Cells with two outputs
~~~~~~~~~~~~~~~~~~~~~~

fa_1 drives COUT and SUM. Each output gets its own arcs from its own function, and an arc's deck leaves the other output unloaded. Each output's load index spans the range of that output's tables in the kit, 0.5 to 156.565 fF for COUT and 0.5 to 155.65 fF for SUM, and the output's ``max_capacitance`` is the top of it. Each input takes, for ``rise_capacitance`` and ``fall_capacitance`` alike, the largest value over the arcs of both outputs and all their states (section Capacitance).

Decks
-----

The deck template is ``decks/arc.sp.j2``. One deck covers one cell, flavour, corner and arc, with all its side states, so the worker pool stays balanced. Each arc gets one deck per refinement round. It holds the round's new grid points and the round's cell centres, all in the three conditions. The characteriser starts the decks of a round in order of their estimated work, the transistors of the cell times the time points that the arc's rows have taken so far, so that no worker is left with a long deck at the end.

=========  ============================================
condition  shifts
=========  ============================================
fresh      every source at 0
nmos50     every NMOS source at +50 mV
pmos50     every PMOS source at +50 mV
=========  ============================================

A deck loads the corner's process section of the kit's combined model library, ``libs.tech/combined/sky130.lib.spice``, once, and takes ``.temp`` from the library header. Its control block runs ``set num_threads=1`` and loops over states and points, the points condition by condition. It makes the lists it loops over with ``compose``, and it sets side inputs, gate sources, load and input ramp with ``alter``. No deck uses ``alterparam`` or ``reset``. Every transient ends with ``destroy all``, because ngspice otherwise keeps every plot and a long deck grows without bound. ngspice's ``compose`` reads two negative numbers in a row as one difference, so the deck writes its neighbour indices one up, with 0 for none.

Each point runs two transients, one for the rising input and one for the falling input, and each starts from its own operating point. The architecture drove both edges in one transient, but then the second edge starts from a state that depends on how long the input was held. In nor4_1 the inner nodes of the PMOS stack drift for a long time while the output is low, and the rising output's delay at 10 ps and 0.5 fF moved by 4.2 % when only the hold before it was lengthened. Starting each edge from the operating point makes the table entry independent of the window. Delays run from the input's crossing of the header's input threshold to the output's crossing of the output threshold, and transitions between the header's slew thresholds. Each output crossing is read on the cubic through the time points around it (section Crossings).

Step and window
---------------

Each edge has its own step, window and tries, since the two output transitions of a cell can differ tenfold.

===========================  ==============================================================
rule                         value
===========================  ==============================================================
maximum step of an edge      one tenth of that edge's output transition
input ramp                   ten equal segments when the ramp is shorter than ten steps
window of an edge            five of that edge's output transitions after its guessed
                             output crossing, and no less than the input ramp
settled                      the output has moved by 98 % of the supply by the window's end
tries                        at most five per edge
step of a later condition    the step of the point's first condition, unless its own
                             transition is more than 3 % shorter
truncation error             ``.options trtol=0.01``, against ngspice's default of 7
===========================  ==============================================================

The step follows the output alone, so a fast input into a heavy load no longer runs at a fifteenth of the input slew, as it did before. The input ramp is a piecewise-linear source. When it is shorter than ten steps, its ten segments are breakpoints that ngspice must land on, and the tight truncation error gives short steps to the fast inner nodes that follow a fast input edge, as in buf_8 and the A inputs of o2bb2ai_1. In trial runs that are not kept, fast inputs into heavy loads missed the 0.3 % limit without the segments or without the tight truncation error, even at finer steps. A longer ramp already holds ten steps, and breakpoints would only add points.

Each edge starts from a guessed transition and delay. In the first round it is the transition of the point's neighbour, which is the same point in the fresh condition, or else the previous point of the same slew, or else the point of the nearest earlier slew at the nearest load that is no heavier. The first point of a deck guesses its input slew. The window stretches with the load where the neighbour's load is lighter, and along the line through two lighter loads of the same slew where the deck has them. In later rounds each new point guesses the bilinear value of its transitions and delays on the grid of the round before, in its own condition, and a centre that has become a grid point guesses its own fresh values. The first step is 3 % under the guess, since a shift can shorten a transition by a few percent.

The window closes at the later of the ramp's end and five transitions after the guessed output crossing, that is half the ramp plus the guessed delay. A slow input into a light load switches the output near the middle of its ramp, so its window does not run five transitions past the ramp. The first point of a deck guesses a delay of half its ramp, which gives it the ramp and five transitions. A negative delay guess counts as 0.

Until the characterisation of fa_1 the window closed at the earlier of that time and five transitions after the ramp's end. fa_1's SUM output crosses through two stages, about 300 ps after a fast input edge of 17 ps, so that window ended before the output moved and the edge ran again with a window four times as long. The first-round deck of fa_1 A-SUM, rendered with both windows and run apart from the stage, took 446 extra tries among its 2040 edges with the old window and 17 with the new one, and 304.2 s of CPU against 378.4 s (0.80). The same first-round decks of buf_8 A-X and nor4_1 D-Y took 2 % less and 3 % more CPU with the new window. fa_1's and buf_8's values came out the same, and 41 of nor4_1's 1020 values moved, by at most 0.073 % (one transition at 23 ps and 0.5 fF), well within the 0.3 % limit of the step.

Where an edge has not settled, it quadruples its window and runs again. Where its own transition comes out shorter than ten steps, it runs again with a step of a tenth of that transition. An edge that has still not settled after its fifth try prints an ``UNSETTLED`` line, which rejects its arc. An edge whose transition still calls for a finer step after its fifth try also rejects its arc, when its rows are filed.

A point runs its conditions one after another, and every later condition takes the final step of the point's first condition, whatever its own guess, so that the fresh and shifted runs of a point integrate with one step (section Crossings). It runs again with a step of its own only where its own transition comes out more than 3 % shorter than the shared step allows, the margin that the first step of every edge keeps anyway. A shared step may therefore lie up to 3 % over a tenth of the condition's own transition. The row says whether its step was shared, and the characteriser rejects the arc of a row that claims the first condition's step but took another.

The capacitance point is the centre of the arc's first grid, in every condition. Its step is also at most a tenth of the input slew, and its window runs the whole ramp and ten output transitions after it, or ten transitions after the guessed output crossing where that is later, since the input still draws charge while the output settles.

After each transient the deck prints a ``WINDOW`` line with the end of that edge's window. Each point then prints one line that starts with ``ROW``. It echoes the state, condition, point, requested slew and load, and gives for each edge the step, the end of the window, the number of tries, whether the step is the first condition's and the number of time points. Then come the output levels, the measured input slews, both delays and both transitions as ``meas`` reads them (``linear_delay_first`` and so on), and the six time points around each output crossing, as two lists of six values each (``low_time_first`` and ``low_voltage_first`` and so on). The capacitance point also gives the charge drawn from the input source on each edge.

Measured step and window
~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_step.py`` runs an arc of each of the seven combinational cells, in its first state and fresh, at three points: the fastest (smallest slew and load), the slow input at the lightest load, and the fast input at the heaviest load. The arc is the cell's first, and for fa_1 A to SUM, whose two stages put the output crossing furthest behind a fast ramp. It compares each rule with a fixed step of 0.1 ps in a window of ten transitions. Each run starts from the transitions and delays that the build's tables hold at those three grid corners, or that a first pass at the rule finds for fa_1, which the CI sample leaves out, 5 % high, so that its first try is coarser than the rule. The first table below comes from that test in the CI run on a clean clone of commit 490b232, at tt_025C_1v80 and hvt, with the divisor at 14 and cubic crossings (section Crossings), and covers the five cells of that run.

==============================================  ================================  ==============================================
run                                             worst error against 0.1 ps        where
==============================================  ================================  ==============================================
the rule, a fourteenth of the transition        0.073 %                           o2bb2ai_1 transition, slow input, lightest load
one notch coarser, a thirteenth                 0.093 %, within the 0.3 % limit   o2bb2ai_1 transition, slow input, lightest load
the cell's smallest step, ten transitions       0.104 %                           buf_8 delay, slow input at the lightest load
a window of four transitions                    one more try at two points        nor4_1 and o2bb2ai_1 at the fastest point
==============================================  ================================  ==============================================

The divisor was chosen, at straight-line crossings, as the smallest that held the 0.3 % limit at all fifteen points. The errors then moved by several hundredths of a percent with the placement of time points, so a thirteenth sat on the limit. In runs of the same test while the divisor was chosen, the rule at 13 read o2bb2ai_1's rising transition at the slow input and lightest load 0.313 % long, and the run at 12 read it 0.376 % long. With cubic crossings the worst error of the rule fell from 0.239 % (the CI run on commit 69c2a07) to 0.073 %, and a thirteenth holds too, so ``test_coarser_step_misses_somewhere`` stands as a listed case that does not fail CI. At the rule's window of five transitions every point settled, and a window of four needed a second try at two points. The charge at each cell's capacitance point, in ``tests/test_capacitance.py``, lay within 0.19 % of the same point at 0.1 ps, against a limit of 0.5 %.

The divisor was then taken to 10 to pay for fa_1, whose rows take the most time points (section Cost). ``tools/step_noise.py --variants 14:0.01,10:0.01,8:0.01,7:0.01`` on the tables of the CI run on commit 133e9a3 (SHA-256 ``ec1a4a787cce``) gave these worst shares of the bound on the stored changes at cubic crossings, with the time points of the twelve rows of each point.

=================  ============  ============  =============
divisor            o2bb2ai_1     nor4_1 D-Y    buf_8 A-X
                   B1-Y
=================  ============  ============  =============
14                 0.09, 3528    0.15, 3565    0.26, 4435
10                 0.19, 3016    0.19, 2927    0.44, 4098
8                  0.17, 2808    0.14, 2647    0.73, 4002
7                  0.21, 2817    0.18, 2625    1.00, 3927
=================  ============  ============  =============

A seventh reaches the bound on buf_8, and a tenth keeps it at 0.44. The first-round deck of fa_1 A-SUM, rendered with both divisors and run in turn on two cores of one machine, took 214.0 s of CPU and 584906 time points at a tenth against 280.6 s and 771866 at a fourteenth (0.76). Its straight-line delays and transitions moved by at most 0.36 %, a 26 ps transition at 35 ps and 0.8 fF, where the cubic crossing that the tables hold lies closer to the truth. The step test judges the rule at a tenth and a ninth against 0.1 ps. In the CI run on a clean clone of commit c8d9108, which held the seven cells and fa_1 A-SUM among them, the rule's worst error was 0.168 % (o2bb2ai_1's rising transition at the slow input and lightest load, fa_1's next at 0.159 %), a ninth held the 0.3 % limit at every point, so ``test_coarser_step_misses_somewhere`` stands again as a listed case, the cell's smallest step in ten transitions gave at most 0.117 %, and a window of four transitions needed a second try at some points.

Crossings
---------

``meas`` reads a crossing on the straight line between the two time points around it. Where the output bends, as it does near the slew thresholds, that line misses the waveform by up to a few tenths of a picosecond at a fourteenth of the transition, and the miss changes with where the time points fall. alpha and beta are differences of a fresh and a shifted run, whose waveforms cross each level at other places between their time points, so every change carried that noise twice. At the slowest inputs it reached 2 to 4 ps at 50 mV (Design review, finding 20).

The deck therefore keeps, for each edge and each of the three output levels, the lower and upper slew thresholds and the output threshold, the six time points around the crossing that ``meas`` found, three on each side. It takes them as two slices of ngspice's vectors, offsets from that crossing in time and from the level in voltage, and echoes each slice as a list. The runner takes the pair of time points that brackets the level, fits the cubic through that pair and the time point on each side of it, and finds where the cubic meets the level by bisection. It moves the delay by how far that lies from the straight line's crossing, and the transition by the difference of those distances at its two levels. ``meas`` keeps a time to seven digits, so the pair that brackets the level can lie one over from the middle, and the runner takes the pair nearest the measured crossing. Where no pair within half its interval of the measured crossing brackets the level, a time point is missing or garbled, or a key that holds one number holds a list, the row's arc is rejected, and the runner keeps the deck and the rows that ngspice printed in ``build/rejected/LABEL-HASH/`` as ``deck.sp`` and ``rows.json``. The cache keeps the rows as ngspice printed them, and the runner corrects them each time it reads them. The slices matter for cost, since ngspice runs each statement of its control language slowly. In the first-round deck of nor4_1 D-Y, run three times on one pinned core beside the same deck without samples, taking the twelve values of a level one statement each raised the CPU time from 13.2 s to 17.4 s (medians), and the slices took 0.79 of that time.

Two more sources of noise were cancelled with it. Each condition of a point chose its own step from its own guess, so a slow transition carried a different integration error in each condition. A truncation factor of 0.1 also left the inner node of buf_8 at its slowest inputs with too few time points. Every later condition now takes the step of the point's first condition (section Step and window), and the truncation factor is 0.01.

``tools/step_noise.py`` measured the choice. It simulates the four grid nodes around each of the three points where the noise showed, one deck a node, so the three conditions share one step, at several step divisors and truncation factors. It compares each 50 mV change of the four tables, in alpha and beta, with a run at a two-thousandth of the output transition. The table gives the worst share of the bound, that is the change's distance from the reference over 1 % of the reference or 0.25 ps, whichever is larger, at linear and at cubic crossings, and the time points of the 36 rows of each run. The command was ``python tools/step_noise.py`` on the hvt tables of commit 93525b0 (SHA-256 aae377f2cfaa).

.. list-table::
   :header-rows: 2
   :widths: 22 10 10 10 10 10 10 14

   * - step and truncation factor
     - o2bb2ai_1 B1-Y
     -
     - nor4_1 D-Y
     -
     - buf_8 A-X
     -
     - time points
   * -
     - linear
     - cubic
     - linear
     - cubic
     - linear
     - cubic
     - of the 36 rows
   * - 1/14, trtol 0.1
     - 2.39
     - 0.35
     - 2.16
     - 0.51
     - 19.32
     - 1.99
     - 9738
   * - 1/14, trtol 0.03
     - 2.20
     - 0.30
     - 2.08
     - 0.28
     - 9.28
     - 1.05
     - 10379
   * - 1/14, trtol 0.01 (the method)
     - 2.48
     - 0.09
     - 1.96
     - 0.15
     - 9.56
     - 0.26
     - 11528
   * - 1/20, trtol 0.1
     - 1.35
     - 0.15
     - 0.95
     - 0.22
     - 3.92
     - 0.88
     - 12964
   * - 1/28, trtol 0.1
     - 0.45
     - 0.06
     - 0.72
     - 0.11
     - 5.60
     - 0.49
     - 17370
   * - 1/4000, trtol 0.01
     - 0.04
     - 0.04
     - 0.04
     - 0.04
     - 0.01
     - 0.01
     - 2253234

At cubic crossings a fourteenth with a truncation factor of 0.01 holds every change within 0.26 of the bound, for 18 % more time points than the factor of 0.1. At straight-line crossings no run short of the reference holds buf_8, and a twenty-eighth with the factor of 0.1 takes 78 % more time points and still misses it by 5.6 times. The reference itself moved by no more than 0.01 ps at a four-thousandth. The grid's decks now step at a tenth, which held every change within 0.44 of the bound in the same measurement (section Step and window).

``tests/test_noise.py`` holds the stored tables to the bound. It simulates the four grid nodes around each of the three points at a two-thousandth, in the state that missed, and compares the 96 stored changes (four tables, alpha and beta, at each node) with them. It reads the reference at ``meas``'s own straight-line crossings, which at so fine a step agree with the cubic ones, as the four-thousandth in the table above shows, so the cubic is not judged by itself. In the CI run on commit 490b232 the worst of them lay at 0.27 of the bound, buf_8's beta of fall_transition at 3.859 ns and 5 pF. In the CI run on commit c8d9108, with the step at a tenth, the worst lay at 0.45 of the bound, buf_8's alpha of rise_transition at 3.859 ns and 5 pF. In a trial run that is not kept, with cubic crossings and the tighter truncation but each condition's own step, 5 of the 96 changes lay outside the bound, the worst buf_8's alpha of rise_transition at 2.979 ns and 2.321 pF, +0.722 ps stored against -0.030 ps converged.

Cost
----

Every deck loads the models once and then spends its time in transients. ``tools/deck_cost.py`` on nor4_1 measured the loading at 1.56 s of CPU per deck (the median of three loads) on the machine of the runs below. One deck per arc and round halves the decks of the five cells from 66 to 33, and the step and window above cut the time points of a row. You can see the split for one cell with ``tools/deck_cost.py``, which the user guide describes.

The characterise stage of the five cells at tt_025C_1v80 and hvt was timed before and after this change, in two pairs run in turn, each in an empty build folder and pinned to two cores of one machine, on 2026-12-20. Before is commit 26de656, and after is commit 3e0bb12.

=====  ==========  ===========  ===========
pair   before (s)  after (s)    after/before
=====  ==========  ===========  ===========
1      371.2       141.9        0.382
2      389.3       133.7        0.343
=====  ==========  ===========  ===========

On the median of the two pairs, 0.363, the stage ran 2.8 times faster, short of the threefold cut that the plan expects. The machine's speed drifted between runs, so compare only figures taken in turn like these.

Refinement over the changes in the shifted conditions (section Grid) runs every cell centre in three conditions and splits more intervals. The five cells then took 16230 rows where they had taken 10612. The same stage was timed before and after that change in two more pairs, run in turn in empty build folders on two pinned cores, on 2026-12-20. Before is commit 47bf026, and after is commit 9a13630.

=====  ==========  ===========  ===========
pair   before (s)  after (s)    after/before
=====  ==========  ===========  ===========
1      405.9       450.3        1.110
2      390.1       466.0        1.195
=====  ==========  ===========  ===========

On the median, 1.15, the stage costs 15 % more. The machine ran both versions about three times slower than in the pairs above, so compare the ratios, not the seconds.

The changes of section Crossings, cubic crossings, one step for a point's conditions and a truncation factor of 0.01, were timed the same way, in four pairs run in turn in empty build folders on two pinned cores, on 2026-12-20. Before is commit 30de99a. After is commit 93525b0 in pairs 1 and 2, which took each time point of a crossing in a statement of its own, and commit ab5f6fa in pairs 3 and 4, which takes them as slices. Both give the same tables.

=====  ==========  ===========  ===========
pair   before (s)  after (s)    after/before
=====  ==========  ===========  ===========
1      454.3       664.2        1.462
2      456.3       719.4        1.577
3      433.9       640.9        1.477
4      464.3       568.0        1.223
=====  ==========  ===========  ===========

The five cells took 16149 rows after against 16230 before, so refinement needs 0.5 % fewer rows, but each row costs more. On the median of its two pairs the stage with slices takes 1.35 times as long as before, and with a statement a time point 1.52 times. CI runs used two other cores of the machine during pairs 1 to 3, and pairs 3 and 4 differ by 0.25, so read the ratio as lying between 1.2 and 1.5. In the first-round deck of nor4_1 D-Y, rendered and run apart from the stage, the time points of the shifted conditions rose by 37 %, since they now keep the fresh run's step, which starts from the shorter transition of a lighter-load neighbour. The truncation factor of 0.01 alone added 4.5 % to the time points of that deck.

Cost of mux2i_2 and fa_1
~~~~~~~~~~~~~~~~~~~~~~~~

``tools/deck_cost.py`` characterised each new cell alone, in an empty build folder on two pinned cores, on 2026-12-21, first with the window of commit 73d37fa and then with the window of section Step and window. Other runs of the project used other cores of the machine meanwhile, and one load of the models took 6.0 to 9.0 s of CPU against 1.56 s on the machine of the pairs above, so compare the CPU figures with each other and not with older ones. Rows, decks and time points do not drift.

=======  ==============  =====  ======  ========  ===========  ===========  ============
cell     window          decks  rows    CPU (s)   loading (s)  mean points  retried rows
=======  ==============  =====  ======  ========  ===========  ===========  ============
mux2i_2  ramp's end      7      5040    522.99    48.64        425.4        38
mux2i_2  guessed output  7      5040    527.45    42.07        437.3        18
fa_1     ramp's end      14     13386   3326.17   125.52       696.3        3317
fa_1     guessed output  14     13386   2631.64   94.87        675.6        104
=======  ==============  =====  ======  ========  ===========  ===========  ============

fa_1 has 18 arc states on 28 transistors, and its rows take half as many time points again as mux2i_2's, since SUM crosses through two stages. With the new window it costs five times as much CPU as mux2i_2, and its rows 0.79 of what they cost before. The characterise stage of the six earlier cells took 857.5 s on two pinned cores (``taskset -c 6,7 make characterize`` on a clean clone of commit 73d37fa, on 2026-12-21, while other runs used other cores). With mux2i_2 and fa_1, at the step of a tenth, it took 2579.9 s in the CI run on a clean clone of commit c8d9108 (``taskset -c 0,1 bash .ci/run``), and with mux2i_2 alone 951.0 s in the CI run on commit 4edcd66. fa_1 therefore stands outside the CI sample (README, section Budget).

Row parser
----------

The runner judges how ngspice ended before it reads any row. When ngspice ends by a signal or with an exit code other than 0, the runner rejects the deck with a message that says so, such as "ngspice ended by signal SIGKILL" or "ngspice ended with exit code 1, after:" and the first error line. A killed ngspice is therefore never reported as a short deck.

The parser then rejects a whole deck, and the run stops, for any of these.

* The number of rows differs from states times the deck's points, counted once in each condition they run in.
* A ``WINDOW`` line has no readable window end.
* A row does not parse, or holds a value that is not a finite number. A key may carry several values separated by spaces, as the time points of a crossing do, and the parser keeps them as a list. A bare number before the first key does not parse, and a slew or measured input slew given as a list rejects the deck.
* ngspice prints a line that reports an error, a timestep too small, a singular matrix, a file or model it could not find, an interrupted simulation or an aborted analysis.
* A row requests a slew that is not positive, lacks a measured input slew, or measures one, on either edge, more than 0.5 % from the request.
* A row's echo of state, condition, point, slew or load does not match the deck.

A failed ``meas`` and an unsettled point reject only the arc that they belong to, and so does an output that moves against the function. A rejected arc is left out of the library and listed in ``rejected_hvt.txt`` with its reason, and the pending-list check fails unless a row of ``signoff/pending`` covers it. Where an input pin loses every arc, its capacitance has no measurement, so the whole cell is left out and ``characterize`` names it. signoff then finds the cell missing, which fails unless the pending list holds it. Nothing is ever given a default value. The tests in ``tests/test_rejection.py`` plant a failed measurement on nand2_1's A arc and check that only that arc is rejected and only nand2_1 is left out.

You can read each deck that the runner rejects, one with a failed ``meas`` or an ``UNSETTLED`` line included. The runner copies the deck and ngspice's output to ``build/rejected/LABEL-HASH/`` as ``deck.sp`` and ``deck.out``, and the rejection message names that folder. LABEL is the deck's label with every character other than a letter, digit, ``.``, ``-`` or ``_`` turned into ``_``, and HASH is the first 12 hex digits of the deck's cache key. The test of the planted failed measurement in ``tests/test_rejection.py`` also checks that the decks of the rejected arc are kept with their output.

There is one exception to the error lines. ngspice can fail with "Timestep too small" on the tiny last step of a transient, after everything has been measured. The parser lets such an abort pass only when the ``WINDOW`` line that the deck prints after that transient gives a window end that lies before the failing time. An abort inside the window, an abort followed by a row before any ``WINDOW`` line, an abort with nothing after it and a ``WINDOW`` line without a readable end are all rejected. ngspice 45 itself ended with exit code 1 after an aborted transient in the runs of this change, and the runner judges the exit code first, so such a deck is rejected before the parser sees it.

Cache
-----

The cache key is the SHA-256 of the rendered deck, the path and contents of every file that it includes (following includes inside included files) and the version line of ``ngspice -v``. An entry holds the key, the rows and a digest of the rows. The runner writes it to a temporary file and moves it into place by an atomic rename. An entry whose key, row count or digest does not match is refused and removed, and its deck runs again. A rejected deck writes nothing. Rendered decks name the kit's files but hold no path of the project, so a copy of the project hits the same cache.

Runs and signals
----------------

A pool of workers runs the decks, one ngspice per worker at a time. The number of workers is ``--jobs``, which by default is the number of cores that the process may use, so it follows ``taskset``. Each run of a stage gets its own run folder, ``build/run/PID-SUFFIX/``, named after its process id with a random suffix. In it each worker has a ``workerN/`` folder that holds the deck it is running and ngspice's output. The command removes its run folder when it ends. Two runs into one build folder therefore never share a deck file, and neither can cache the other's rows under its own key.

ngspice runs in its own session, so a terminal's Ctrl-C reaches only wearpath, which ends its children itself. On SIGINT or SIGTERM wearpath kills its own ngspice runs at once and leaves the queued decks unstarted. It caches nothing from the interrupted decks and keeps none of them under ``build/rejected/``. It prints one line, such as ``wearpath: interrupted by SIGTERM; ended 2 ngspice runs and cached none of them``, and exits with 130 after SIGINT or 143 after SIGTERM.

The disable, index load and mapping checks do the same through one shared handler, ``wearpath/interrupts.py``. Each process that they start, ngspice, ``sta`` or ``yosys``, is registered there, and the handler kills each one's whole session, so ABC goes with the Yosys that started it. The handler's exception derives from ``BaseException``, so a signal that lands while the mapping check parses a library passes the check's catch of unreadable libraries and is not reported as one.

The kernel may hand a signal to any thread of the command, and Python runs its handler only in the main thread. The main thread therefore waits for the decks in slices of 0.1 s. A main thread that waited for a deck without a timeout ran the handler only when that deck ended, after the deck was cached, which ``tests/test_signals.py`` caught once in the CI run of this change and again on two loaded cores.

Grid
----

Each axis starts with 7 points spaced geometrically over the kit's index range for that cell, the smallest to the largest index value of its timing tables. Axis values are rounded to 4 significant digits, so the index written in the Liberty is the point that was simulated.

Each round simulates every cell centre of the grid in the three conditions, at the geometric midpoint of its slew interval and of its load interval, and compares both delays and both transitions of every state with the bilinear value of the four corners. It judges each centre twice.

The first judgment is the specification's bound between points, 5 % of the simulated value or 2 ps, whichever is larger. It covers every value that a library with shifts up to 50 mV writes. These are the fresh value, the value in nmos50 and in pmos50, and the joint value, which is the fresh value plus both changes. Every aged table of the first-order model at shifts from 0 to 50 mV is a blend of these four, so its interpolation error is the same blend of theirs. Where a centre misses by more than 0.75 of the bound, both of its intervals are split at their midpoints, worst first, up to 24 points per axis. The share leaves a quarter of the bound for the point of a grid cell that misses most, which need not be its centre, and for the table's step error.

The second judgment is refinement's own finer aim, the allowance of 2 % of the simulated value or change, or 0.8 ps, whichever is larger. It compares the fresh value and, in each shifted condition, its change from fresh, which is what alpha and beta interpolate. On the first grids the changes missed where the fresh values did not, in the last load interval of inv_1 and nand2_1, and the sensitivity check then missed there by up to 5 ps. The 0.8 ps floor is the same share of ``signoff``'s 2 ps as 2 % is of its 5 %. Where a centre misses the allowance, both of its intervals are split, worst first, while the axis has fewer than 12 points.

The bound's splits come first in each round and count towards the 12 points, since the bound is the specification's and the allowance only refinement's aim. An interval whose centre threatens the bound is therefore never left unsplit for want of room. The cost falls on the changes: where the bound's splits take the room, an interval that only the allowance wants stays whole (section Sensitivity check gives the case of nand2_1 A-Y). Rounds continue until no arc's grid grows.

An arc whose axis reaches 24 points with a centre still above 0.75 of the bound is left out, with the worst such centre as its measured error. Its cell is left out of the library with it, since OpenSTA drops every path through a pin that has no arc. A disable arc is the exception, since TE_B still reaches Z through the enable arc, and its cell keeps its other groups (section Disable delay). The grid summary ``grids_hvt.txt`` gives each arc's worst centre against the bound, with its slew, load, table and value. A grid that stops at 12 points with a miss of the allowance left is noted there and in a comment above the cell in the Liberty. The note names the midpoint of each interval left unsplit and its worst miss as a multiple of the allowance, over the fresh values and the changes, with the table and condition of that miss, as in ``in the fresh cell_fall`` or ``in the pmos50 change of rise_transition``.

Grids of the CI sample
~~~~~~~~~~~~~~~~~~~~~~

The table gives each arc's final grid, its worst centre as a share of the bound with the value where it lies, and its worst miss of the allowance left, in allowances. The figures come from the characterise stage of the CI run on commit 6168c6e.

.. list-table::
   :header-rows: 1
   :widths: 26 12 14 26 22

   * - arc
     - grid
     - worst centre
     - where
     - allowance left
   * - nor4_1 A-Y
     - 11x13
     - 0.41
     - the pmos50 cell_fall
     - none
   * - nor4_1 B-Y
     - 12x13
     - 0.50
     - the pmos50 cell_fall
     - 1.16
   * - nor4_1 C-Y
     - 12x13
     - 0.69
     - the pmos50 cell_fall
     - 1.90
   * - nor4_1 D-Y
     - 12x15
     - 0.52
     - the pmos50 cell_fall
     - 3.03
   * - o2bb2ai_1 A1_N-Y
     - 10x11
     - 0.27
     - the pmos50 cell_rise
     - none
   * - o2bb2ai_1 A2_N-Y
     - 10x12
     - 0.36
     - the pmos50 cell_rise
     - none
   * - o2bb2ai_1 B1-Y
     - 12x12
     - 0.41
     - the pmos50 cell_fall
     - 2.27
   * - o2bb2ai_1 B2-Y
     - 12x12
     - 0.52
     - the pmos50 cell_fall
     - 2.99
   * - buf_8 A-X
     - 13x21
     - 0.66
     - the pmos50 cell_rise
     - 1.36
   * - inv_1 A-Y
     - 13x16
     - 0.58
     - the joint cell_fall
     - 3.38
   * - nand2_1 A-Y
     - 13x13
     - 0.54
     - the pmos50 cell_fall
     - 4.49
   * - nand2_1 B-Y
     - 12x12
     - 0.52
     - the pmos50 cell_fall
     - 2.75
   * - ebufn_2 A-Z
     - 10x10
     - 0.27
     - the pmos50 cell_rise
     - none
   * - ebufn_2 TE_B-Z-enable
     - 12x12
     - 0.34
     - the nmos50 cell_rise
     - 1.24
   * - ebufn_2 TE_B-Z-disable
     - 24x2
     - 15.21
     - the joint cell_fall
     - 38.41
   * - mux2i_2 A0-Y
     - 12x13
     - 0.69
     - the pmos50 cell_fall
     - 3.39
   * - mux2i_2 A1-Y
     - 12x13
     - 0.70
     - the pmos50 cell_fall
     - 3.39
   * - mux2i_2 S-Y
     - 12x13
     - 0.30
     - the pmos50 cell_fall
     - 1.42

Every written arc's centres lie at or below 0.70 of the bound, mux2i_2 A1-Y's being the highest. ebufn_2's disable arc reaches 24 slews with centres up to 15.21 times the bound, since its delay jumps between neighbouring fast slews (section Disable delay). It is left out of every library. Most misses of the allowance left lie in the changes at slow inputs, and they belong to the cells. In trial runs that are not kept, three such centres and their four corners were simulated at a two-thousandth of the output transition, and the changes missed their bilinear value by as much as at a fourteenth: 3.36 allowances for o2bb2ai_1 B1-Y at 1.351 ns and 21.64 fF, 2.89 for nor4_1 D-Y at 0.3478 ns and 1.223 fF, and 3.75 for inv_1 at 1.217 ns and 32.5 fF. At inv_1's centre the converged change is +2.40 ps where its corners give +5.40 ps. The allowance and its cap of 12 points stay as they are.

``tests/test_between_points.py`` holds inv_1's ``cell_fall`` at 1.244 ns and 14.82 fF, in the middle of a slow slew interval, to a direct run in a deck written by hand, at every age. In the CI run on commit 6168c6e every age's table lay within 0.11 of the bound there, the fresh one at 238.806 ps against 240.080 ps.


Capacitance
-----------

Input capacitance is the charge drawn from the driving source divided by the supply, measured at the capacitance point, the centre point of the first grid, in each of the three conditions. Only that point measures charge, with the step and window that the section Step and window gives it. The integral runs from half the start delay to the end of the window, so that it does not begin on the source's breakpoint, which read 0.4 % low in the test with a known capacitor. The rising input gives ``rise_capacitance`` and the falling input ``fall_capacitance``. Each takes the larger value over the arcs of the pin and their side states, and the pin's ``capacitance`` is the larger of the two. An aged library models each capacitance as its delays are modelled, from the fresh value and the changes in the two shifted conditions (section Aged libraries).

Three-state outputs
-------------------

ebufn_2 drives Z from A while TE_B is low and lets Z float while TE_B is high. The kit's Liberty gives Z ``function : "(A)"`` and ``three_state : "(TE_B)"``, and wearpath writes the three groups of the kit's kinds and senses on Z, every value from its own runs.

=====================  ===================================  ======================  =====================================================
group                  ``timing_type`` and sense            ``when``                tables
=====================  ===================================  ======================  =====================================================
A to Z                 ``combinational``, positive_unate     ``!TE_B``               ``cell_rise``, ``cell_fall`` and both transitions
TE_B to Z enable       ``three_state_enable``, negative      none                    ``cell_rise``, ``cell_fall`` and both transitions
TE_B to Z disable      ``three_state_disable``, positive     none                    ``cell_rise``, ``cell_fall`` and scalar transitions
=====================  ===================================  ======================  =====================================================

The A to Z arc exists only while Z is enabled, so its group carries the enable condition in ``when`` and ``sdf_cond`` and has no group without ``when`` beside it. In the enable and disable groups A's level chooses the edge, so each deck runs two edges with A at a different level. The enable deck lets TE_B fall in both edges, with A high for ``cell_rise`` and low for ``cell_fall``. The disable deck lets TE_B rise in both, with A low for ``cell_rise`` (0 to Z) and high for ``cell_fall`` (1 to Z), as OpenSTA reads the two edges. A disabled output has no edge, so the disable group's transitions are the kit's scalar zero. That zero is a convention and the one value of the library that no run makes. OpenSTA warns on a disable group without transitions. The groups hold the same tables as the kit's.

Z's own capacitance is the charge drawn from a source that ramps Z while TE_B holds it off, divided by the supply, the largest over A's two levels and both edges, at the middle slew and in each of the three conditions (deck ``decks/output_capacitance.sp.j2``). It is 3.1751 fF fresh in the CI run on commit 133e9a3, where the kit writes 2.754 fF. The pin carries it as ``capacitance``, and an aged library ages it as it ages an input pin. ``signoff`` does not simulate an output's capacitance, so ``tests/test_output_capacitance.py`` checks it by a second simulation that charges Z by a constant 1 uA from each rail, with A at both levels, and takes the current times the time to cross the swing. The largest of the four, 3.1711 fF with A high and Z rising, lies within the test's 2 % of the stored value.

OpenSTA adds a driver's own pin capacitance to the net that it drives, so the kit's Z tables index the whole net, their load index being that of their power tables plus Z's capacitance. wearpath follows the kit. The load index of every Z table starts 0.5 fF above Z's capacitance, and each deck loads Z by the index less that capacitance.

Each age's Z tables index the net with that age's own Z capacitance. The external loads stay those of the fresh grid, and each aged index point is the fresh one less the fresh Z capacitance plus the aged one. OpenSTA adds the written capacitance to your external load, so it looks every aged table up at the load that its deck simulated. The fresh library keeps its index. OpenSTA holds ``max_capacitance`` against the same whole net (an external 124 fF on the fresh library came out as 127.175 fF against 125 fF), so Z's limit moves with the index too. Every age then flags a net at an external 121.825 fF, 3.2 fF short of the heaviest external load that the tables simulated, as the kit's limit also falls short by its Z capacitance. A derate of a Z table pairs the fresh and aged values at one external load, and its load column gives the fresh index. On the hvt tables with SHA-256 ``dcef40b00e0c`` and the test stress file at 10 years, the age stage writes these.

=======  ============  ==================
age      Z (fF)        first index (fF)
=======  ============  ==================
fresh    3.17514       3.675
nbti     3.10543       3.60529
pbti     3.17513       3.67499
bti      3.10542       3.60528
=======  ============  ==================

``tests/test_index_load.py`` sets the external load of the first and the heaviest index point on an ebufn_2 driver in each of the four libraries, as the writer writes them and as the build holds them. It holds OpenSTA's load equal to the external load plus that library's Z capacitance and to the written index point, and the limit to the same external load at every age.

The enable deck holds Z at the rail opposite to where it goes through the operating point and lets it go 10 ps before the edge, as ``signoff`` starts an enabled output. The hold is a conductance of v(hold) siemens, so it draws no current once released. TE_B's fall capacitance comes from the enable deck and its rise capacitance from the disable deck. A rejected disable arc therefore takes TE_B's rise capacitance with it and leaves the cell out of the library, the one case in which a failed measurement rejects more than its arc. A disable arc left out by its gates (section Disable delay) keeps its tables for that capacitance.

Disable delay
-------------

The disable delay is the time from TE_B at the input threshold until the net no longer sees a driver. The disable deck ``decks/disable.sp.j2`` holds Z with a stiff source 20 % of the swing away from the level that it was driven to, 0.36 V after a low and 1.44 V after a high. While Z is enabled the driving stack carries a current into that source, and TE_B's edge turns the stack off. The delay ends where the current into Z falls for good to 5 % of its value before the edge, the last such fall in the window. A row whose current before the edge has the wrong sense for the driven level, or that still carries 5 % at the end of its window, fails its measurement and rejects the arc. The step is a two-hundredth of the input ramp.

Since the source holds Z, the load cannot change the delay. Each slew is simulated at the first and last load index alone, refinement splits only the slew axis, and the value of the first index is written at every index of the Z tables. The characteriser rejects the arc when the two loads differ by more than 0.001 ps in any condition, and ``tests/test_disable.py`` holds them equal in a run at 0.1225 ns.

Conventions
~~~~~~~~~~~

The held level and the share are conventions that the kit does not state. The candidates were fixed before the comparison, held levels of 5, 10 and 20 % of the swing and shares of 1, 5 and 10 % of the current, and one candidate serves both edges, the one whose worse table lies closer to the kit. ``tools/disable_conventions.py`` simulates each candidate at the kit's seven slews, fresh, and takes the median of \|own - kit\| / \|kit\| over the 49 grid points of each of the kit's two disable tables, reading its own table as OpenSTA reads it. Its run on commit b6b5cca gave these medians.

==========  ======  ====================  ====================  ==========
held level  share   ``cell_rise`` median  ``cell_fall`` median  worse
==========  ======  ====================  ====================  ==========
5 %         1 %     5.1 %                 226.8 %               226.8 %
5 %         5 %     13.9 %                197.5 %               197.5 %
5 %         10 %    21.2 %                148.2 %               148.2 %
10 %        1 %     3.7 %                 212.4 %               212.4 %
10 %        5 %     20.0 %                153.0 %               153.0 %
10 %        10 %    29.9 %                37.3 %                37.3 %
20 %        1 %     6.9 %                 202.7 %               202.7 %
20 %        5 %     27.5 %                5.8 %                 27.5 %
20 %        10 %    37.3 %                47.2 %                47.2 %
==========  ======  ====================  ====================  ==========

A held level of 20 % with a share of 5 % has the smaller worse median, 27.5 % on ``cell_rise``, and the deck uses it. No candidate meets the specification's plain-netlist 25 % on both tables. A small share follows the kit's ``cell_rise`` and a large one its ``cell_fall``. The kit's 0 to Z delay grows with the input slew to 157 ps at 1.5 ns. In the tables of the CI run on commit b6b5cca the chosen candidate's peaks at 88.5 ps at 0.4286 ns and falls to 65.6 ps at 1.5 ns, where it lies furthest from the kit. The kit's 1 to Z delay turns negative at slow inputs, -60.9 ps at 1.5 ns, which among the candidates only a share of 10 % gives.

Gates
~~~~~

After refinement the characteriser judges each disable arc twice, and an arc that misses either is left out of every library written, fresh and aged. Its key ``arc:CELL/TE_B-Z-disable`` goes to the rejected-arc listing with its measured error, so the pending check wants a row for it. The arc keeps its tables in the tables file, since its deck gives TE_B's rise capacitance, and the cell keeps its other groups. TE_B still reaches Z through the enable arc, so no pin goes untimed.

* The kit median. The median error of each disable table against the kit's table of the same corner, computed as for the candidates on the written tables, must be at most 25 %, ``cell_rise`` and ``cell_fall`` apart. The one kit median of ``signoff`` covers no disable table. The kit's tables are read for this comparison alone, and no value of them is written.
* The second simulation. ``decks/disable_check.sp.j2`` is written apart from the template. It has one straight ramp, a fixed step of 0.1 ps, ngspice's default truncation error and a 0 V source in series between Z and the held source as its probe. At the middle slew and the first load index it must agree with the stored ``cell_rise`` and ``cell_fall`` within 5 % or 2 ps. The two edges lie 31 ps apart there, so a swapped edge or a wrong share misses.

``python -m wearpath.disable`` (``make disable``) repeats both gates on the tables file after the build and writes ``disable/CORNER/FLAVOUR/result.json``. It fails when an arc in the library misses, when an arc left out meets both gates, or when an arc left out has no row in the pending list.

In the CI run on commit b6b5cca, ebufn_2's disable arc met the second simulation, 65.162 ps against 65.147 ps on ``cell_rise`` and 33.740 ps against 33.740 ps on ``cell_fall`` at 0.1225 ns and 3.675 fF, and missed the kit median with 27.5 % on ``cell_rise`` and 5.8 % on ``cell_fall``. It is therefore left out of all four libraries, and ``arc:sky130_fd_sc_hd__ebufn_2/TE_B-Z-disable`` stands on the pending list with those medians. The first and last load index agreed within the characteriser's 0.001 ps at every slew and condition.

At a share of 5 % the 1 to Z delay is uneven at fast inputs, 39.2 ps at 0.023 ns, 29.3 ps at 0.035 ns, 44.5 ps at 0.053 ns and 65.4 ps at 0.081 ns in that run. Why it jumps between neighbouring slews was not probed. Refinement stops at 12 slews there, with misses of up to 38.65 allowances in the changes of ``cell_fall``. No library carries these tables, and the sensitivity check passes over an arc that is left out.

The disable transitions are the kit's scalar zero, so a library does not model the slew of a net after its driver is disabled.

The first method, the current of the stack's rail fingers falling to 10 % under a 100 kOhm pull, is not used. The edge's feedthrough into the stack's inner node carried the pull's current, so that criterion fired before the rail device turned off. It wrote -7 to -32 ps at fast inputs, and at review its median errors against the kit were 60.8 % on ``cell_rise`` and 126.8 % on ``cell_fall``.

Signoff's load of Z tables
--------------------------

``signoff`` loads each Z table at its index as the external load, so its runs count Z's capacitance twice and its ebufn_2 items miss. Those items stand under ``tool:`` rows of the pending list that say what was seen. ``python -m wearpath.index_load`` (``make index-load``) stands in for them. It reads every failed arcs item of a three-state cell in both of signoff's reports, simulates that point with the item's edge, state and age at the index less that age's Z capacitance, in a deck four times finer than the grid's, and holds the table's own bilinear value to that run within 5 % or 2 ps. It fails on a miss of the project's own, on a missed item that no ``tool:`` row covers, on a ``tool:`` arcs row for a cell with no three-state output, and when the reports hold no missed item of a three-state cell, so that it checked nothing. Before any deck runs it refuses a report that is missing, empty or named twice, an item that it cannot read or that two reports hold, a number that does not read as a finite number, and an item whose load is at or below Z's capacitance, which would leave a negative external load. It writes its result by rename. In the CI run on commit 133e9a3 all 49 missed items, 9 fresh and 40 aged, stood, the worst at 0.22 of its bound. The check's decks come from the characteriser's own template, so ``tests/test_index_load_check.py`` also simulates A to Z in a deck written by hand, at the middle slew and the lightest index with a capacitor of the index less Z's capacitance. In a pytest run on the tables of that CI run (SHA-256 ``ec1a4a787cce``) the table gave 127.140 ps and the hand deck 127.137 ps at 0.2823 ns and 3.675 fF, against a bound of 1 % or 0.5 ps.

Sensitivity tables
------------------

alpha is the change of a table value when every NMOS is shifted by 50 mV, divided by 50 mV, and beta the same for every PMOS. The characterise stage writes every modelled arc's tables in all three conditions, with each state's capacitances, to ``build/tables/CORNER/FLAVOUR.json``, which the sensitivity check and the age stage read. The sensitivity check then writes alpha and beta in ps per mV at every grid point, per arc, side state and table, in one CSV per cell under ``build/sensitivity/CORNER/FLAVOUR/``, leaving out every arc that misses the joint-shift acceptance (section Sensitivity check). The columns are ``related_pin``, ``output``, ``timing_type``, ``when``, ``table``, ``slew_ns``, ``load_pf``, ``fresh_ns``, ``alpha_ps_per_mv`` and ``beta_ps_per_mv``. A new characterise run removes these CSVs and the check's result, since they belong to the tables it replaces.

Stress file
-----------

The stress file is TOML with one table per device model, named by the model's full name. wearpath ships no stress values, and ``tests/cases/stress_test.toml`` is a test input, not sky130 data.

======================  ==========================================================
key                     meaning
======================  ==========================================================
``mechanism``           ``NBTI`` for a PMOS model, ``PBTI`` for an NMOS model
``a_mV``                the mean threshold shift at t = 1 s, in mV
``n``                   the time exponent
``A_sqrt_mV``           the local spread, sigma = A sqrt(mu), at the reference area
``reference_area_um2``  the device area W L at which A holds
======================  ==========================================================

The mean shift of a transistor of model m at the lifetime t is mu_m = a_m t^n_m. You give the lifetime with a unit, ``s``, ``h``, ``d`` or ``y`` (a year of 365.25 days), as in ``10y``. The reader refuses, with a line that names the file and the key, a missing or garbled file, a missing or unknown key, a value of the wrong type, a mechanism that does not fit the model's polarity, a value of a, n, A or area that is not positive, and a device model of the tables that has no entry. It refuses a lifetime of zero or less, since a zero lifetime gives zero shift and zero spread (Design review, finding 5). It also refuses a folder or other path that is not a regular file, a lifetime with a space between number and unit (write ``10y``, not ``10 y``), a lifetime with any character outside ASCII (such as Arabic-Indic digits), a mean shift too large to compute (``n = 100`` at 10 years), and a mean shift at or above the supply voltage of the corner, since no device can carry it (a lifetime of ``1e30y``). Both the check and the age stage refuse these before any deck runs and before anything is written.

Aged libraries
--------------

``wearpath age`` writes three uniform ages from the stored tables and a stress file, with no new simulation, through the same function that writes the fresh library (section Arcs and side states). The flavours use one NMOS and one PMOS model each, so each age has one NMOS shift mu_n and one PMOS shift mu_p.

=====  ========================================
age    shifts
=====  ========================================
nbti   every PMOS by mu_p of its model
pbti   every NMOS by mu_n of its model
bti    every NMOS by mu_n and every PMOS by mu_p
=====  ========================================

Each aged table value is the fresh value plus alpha mu_n plus beta mu_p, at every grid point of the table. Each side state is aged on its own, and the group without ``when`` takes the slowest aged state at each point, so a state that was faster fresh can set the aged group (Design review, finding 4). The three groups of a three-state output, and Z's own capacitance, are aged the same way. A change that speeds an arc up stays negative. Nothing is clamped. Each input capacitance is aged the same way, from the capacitance point's values in the three conditions, and each pin takes the largest aged value over its arcs and states. ``tests/test_aged.py`` holds one aged capacitance, one derate and one change of the sensitivity check of inv_1 each against a second simulation.

The library of each age goes to ``build/lib/AGE/CORNER/wearpath_FLAVOUR.lib``, with the kit's header value for value and comments that give the stress file's SHA-256, the lifetime and the age's shifts. Beside it, ``derates_FLAVOUR.csv`` lists every table point of every group with its fresh and aged value and the change in ps and in % of the fresh value. The stage also writes each cell's aged netlist to ``build/aged/CORNER_AGE/CELLNAME.sp``. It is the cell's subcircuit in the kit's port order with every gate source at the age's shift, and ``signoff`` simulates it at the aged corners of ``signoff/aged.toml``.

A cell with any arc that misses the sensitivity check at an age's own shifts is left out of that age's library whole, and stays in the other ages. A cell that kept a pin with no arc would be read by OpenSTA without warning, and every path through that pin would go untimed. The derates of that age leave the cell out too, while its aged netlist is still written.

The age stage reads the tables and the check's result under the build folder's output lock. It refuses, with one line and exit 2, a check made with another stress file or lifetime, and a check that read other tables than those in the build, which it tells by the SHA-256 of the bytes that the check read. It refuses a result whose listings of left-out arcs have another shape than the check writes. It writes every age's library, derates and netlists into a staging folder inside the build, and then renames them into place together. SIGINT and SIGTERM wait until the renames end, so an interrupted run leaves either the previous set or the new one whole. A SIGKILL during the renames can still leave a mix.

Sensitivity check
-----------------

``wearpath sensitivity`` checks alpha and beta, and each written age, against ngspice at points that no grid, centre or refinement simulated. On each axis of an arc it takes the point one third of the way, geometrically, into the first, the middle and the last interval. It pairs them on the diagonal, first with first, middle with middle and last with last, and simulates every state there fresh and in six shifted conditions. It adds three corners off the diagonal and simulates them fresh and at the three 50 mV pairs alone. Two pair the first load point with slews one third and two thirds of the way, geometrically, into the last slew interval, and one pairs the first slew point with the last load point. A corner that the diagonal holds already, as on an axis of one interval, is not taken twice. For every state, table and condition, the simulated change from fresh must equal alpha dVn plus beta dVp, each interpolated bilinearly, within 5 % of the simulated change or 2 ps, whichever is larger. That is the specification's bound for this check.

The diagonal pairs slow inputs only with heavy loads. At a slow input and a light load the output switches as the input crosses the gate's switching threshold, which the NMOS shift moves one way and the PMOS shift the other, so their effects on the delay do not add, and that corner is where the joint-shift acceptance misses most. The interaction grows towards the slowest slew, so the light corner takes a second point two thirds into the last slew interval. On fa_1 CIN-COUT, whose last slew interval runs from 0.988 to 1.5 ns, ``cell_fall`` in state ``A&!B`` at (50, 50) mV and 0.5866 fF lies at 0.96 of the bound a third of the way in (1.136 ns) and at 1.07 two thirds of the way in (1.305 ns), in the ``make library`` run on commit 0e2b187 (user guide, section What is built now). fa_1 lies outside the CI sample, so ``tests/test_joint_shift.py`` runs the check on that arc's tables in ``tests/cases/fa_1_cin_cout_hvt.json``. While the check keeps the arc, the test holds it at 1.398 ns and 0.5614 fF to a direct run of its own, and once the check leaves it out, to its row on the pending list. The ages are judged on the diagonal alone.

=====================================  ======================  ========================================================
condition (dVn, dVp)                   points                  what a miss leaves out
=====================================  ======================  ========================================================
(50, 50), (10, 50) and (50, 10) mV     diagonal and corners    the arc, from the sensitivity tables and their counts
nbti at (0, mu_p)                      diagonal                the arc's cell, from the nbti library
pbti at (mu_n, 0)                      diagonal                the arc's cell, from the pbti library
bti at (mu_n, mu_p)                    diagonal                the arc's cell, from the bti library
=====================================  ======================  ========================================================

The 50 mV pairs judge the sensitivity table. They are the specification's joint-shift acceptance together with the unequal pairs, which tell alpha from beta in both directions. Each age is judged at the shifts that its library carries, so a model is held to the claim it makes. alpha and beta stay the specification's differences at a 50 mV step, and no fit is changed to pass the acceptance.

The check's decks step each edge by a fifty-sixth of its output transition, four times finer than the grid's. In a trial run that is not kept, at the slowest inputs of nor4_1, o2bb2ai_1 and buf_8, changes under 15 ps moved by up to 0.45 ps between the two steps and changes near 160 ps by up to 1.2 ps. The finer step keeps that out of a bound whose floor is 2 ps. The check's decks read their crossings on the cubic and share each point's first step across its seven conditions, as the grid's decks do (section Crossings).

The check holds a lock on its folder while it runs. A second check into the same build folder prints that it waits for the process that holds it, and starts when that one has written its result. The check reads the tables once under that lock and records the SHA-256 of those bytes, so a characterise run that ends meanwhile cannot stamp the result with its own tables. It writes the comparisons to ``build/sensitivity/CORNER/FLAVOUR/check/comparisons.csv``, its result to ``result.json``, the sensitivity CSVs and ``left_out.txt`` as one set. ``left_out.txt`` lists each miss in the pending list's form, ``arc:sensitivity/CELLNAME/PIN-OUT`` for the 50 mV pairs and ``arc:AGE/CELLNAME/PIN-OUT`` for an age, each with its worst miss. The check fails when a miss has no row of exactly that key in the pending list that you give with ``--pending``, so a new miss always fails and a known one stands on the list with its measured error.

Where the model misses, the cause is mostly the model itself. At the slowest inputs the change of a rising transition grows faster than the shift, so a 10 mV shift moves it by less than a fifth of the 50 mV change that beta is taken from. The shifts of the two polarities interact, at heavy loads and most at a slow input into a light load, which a sum of alpha and beta cannot hold. In the ``make library`` run of the eight cells on commit 0e2b187 every arc but nor4_1 A-Y and B-Y and fa_1 A-COUT, B-COUT, A-SUM and B-SUM misses the acceptance at the slow, light corner, by 1.07 to 2.77 times the bound, each at the point two thirds into the last slew interval. In the CI run on commit 591b5a8, whose check took the light corner a third of the way in alone, the misses of the seven sample cells lay at 1.09 to 2.71 times the bound. ``python tools/converged_point.py --cell inv_1 --arc A-Y --slew 1.305 --load 0.0005889 --step-divisor 2000 --stress tests/cases/stress_test.toml --lifetime 10y`` on that run's tables (SHA-256 ``7c3d28d166ec``) gives inv_1's ``cell_rise`` there a change of -21.01 ps at (50, 0) mV, +39.41 ps at (0, 50) mV and +22.00 ps at (50, 50) mV. The interaction is +3.60 ps, 1.80 of the bound, and alpha and beta simulated at the point itself miss by 1.80 too, so no grid could mend it. Each arc that misses stands on ``signoff/pending`` with its error, and the sensitivity page under ``doc/results`` counts the arcs that meet the joint-shift acceptance and names every miss from the run that it names.

``tools/converged_point.py`` tells the two causes apart at one check point. It simulates the four grid nodes around the point and the point itself at a step of a two-thousandth of the output transition, forms converged alpha and beta at the nodes, and compares the model that they give with the simulated change at every pair and age. It also reruns the point at a four-thousandth. Run on the hvt tables that ``make characterize`` writes at commit 93525b0 (SHA-256 ``aae377f2cfaa``) with the test stress file at 10 years, it gives these figures for the two arcs that miss.

.. list-table::
   :header-rows: 1
   :widths: 28 16 56

   * - arc and point
     - worst share of the bound
     - cause
   * - buf_8 A-X, cell_fall at 4.207 ns, 2.998 pF, (50, 50) mV
     - 1.42 (1.37 with alpha and beta simulated at the point itself)
     - An NMOS-PMOS interaction of +11.96 ps on a change of 174.63 ps, which a sum of alpha and beta cannot hold.
   * - buf_8 A-X, rise_transition at the same point, (50, 10) mV
     - 1.38 (1.39 at the point itself)
     - The curvature of the PMOS response. The change at (50, 10) mV is 49.28 ps, against 52.69 ps from alpha and beta.
   * - buf_8 A-X, the twelve values at nbti, pbti and bti
     - 0.97, the worst cell_fall at pbti (13.33, 0) mV
     - None. Each age passes at its own shifts.
   * - o2bb2ai_1 A2_N-Y, cell_fall in state A1_N&B1&B2 at 1.136 ns, 0.05749 pF, (50, 50) mV
     - 1.05 (0.91 at the point itself)
     - An NMOS-PMOS interaction of +2.49 ps on a change of 54.59 ps.
   * - o2bb2ai_1 A2_N-Y, the 36 values at nbti, pbti and bti
     - 0.26
     - None.

The stored alpha and beta of both arcs lie within 0.0016 ps per mV of the converged ones at the nodes, which is worth 0.08 ps at 50 mV, and the stored model misses by the same share as the converged one. Halving the step moved no fresh value of either point by more than 0.06 ps and no (50, 50) change by more than 0.001 ps. The commands were ``python tools/converged_point.py --cell buf_8 --arc A-X --point 2 --step-divisor 2000 --stress tests/cases/stress_test.toml --lifetime 10y`` and the same with ``--cell o2bb2ai_1 --arc A2_N-Y --slew 1.136 --load 0.05749``. Both arcs miss the joint-shift acceptance through the physics of the cell, so they stay on the pending list whatever the step. o2bb2ai_1 A2_N-Y passed the check before the changes of section Crossings only through step noise. At the same point the tables of commit 30de99a gave it 0.92 of the bound, where the converged model gives 1.05 (the same tool with ``--tables`` naming those tables).

On the grid of the CI run on commit 6168c6e, buf_8's last check point lies at 4.587 ns and 1.797 pF, where every age passes, the worst pbti at 0.91 of the bound. At 4.587 ns and 2.998 pF, which no check point reaches, the pbti model of ``cell_fall`` misses. The change is +2.64 ps where the model from that run's tables gives +4.75 ps, 1.05 of the bound, and alpha and beta simulated at the point itself give the same share (``tools/converged_point.py --cell buf_8 --arc A-X --slew 4.587 --load 2.998`` with the same options as above). The first-order model misses there, since the NMOS change grows much faster than the shift at a slow input and a heavy load. buf_8 stands in the pbti library, which the check passes at its own points, with this miss.

nand2_1 A-Y misses another way. In the CI run on commit 6168c6e it misses at 1.43 of the bound on ``fall_transition`` in state ``B`` at 1.305 ns, 87.39 fF and (50, 50) mV, and at 1.35 at (50, 10) mV. ``python tools/converged_point.py --cell nand2_1 --arc A-Y --slew 1.305 --load 0.08739 --step-divisor 2000 --stress tests/cases/stress_test.toml --lifetime 10y`` on that run's tables (SHA-256 ``7c3d28d166ec``) gives the converged model 1.43, with stored alpha and beta within 0.0022 ps per mV of the converged ones and an NMOS-PMOS interaction of -0.11 ps. With alpha and beta simulated at the point itself the same pairs give 0.06 and 0.01 of the bound. The miss therefore lies in the bilinear interpolation of alpha between the nodes. Across the last load interval, 63.29 to 166.6 fF, alpha of ``fall_transition`` runs from 0.14 to 1.25 ps per mV. The interval's midpoint misses 4.49 allowances in the grid summary, and refinement left it whole once the bound's splits had taken the room of the 12 points (section Grid). Every age passes at that point.

mux2i_2's A0-Y and A1-Y meet the check. Their last load interval, 44.1 to 108 fF, where the bilinear interpolation of beta once missed at the nbti shifts by 1.39 times the bound, is now split for the bound. In the CI run on commit 6168c6e they lie at 0.64 of the bound at the 50 mV pairs and at 0.59 at nbti.

ebufn_2's enable arc misses as buf_8 and o2bb2ai_1 do, at 1.19 times the bound on its cell_fall at 1.305 ns, 0.08639 pF and (50, 50) mV in the CI run on commit 133e9a3. ``python tools/converged_point.py --cell ebufn_2 --arc TE_B-Z-enable --slew 1.305 --load 0.08639 --step-divisor 2000 --stress tests/cases/stress_test.toml --lifetime 10y`` on the same tables (SHA-256 ``ec1a4a787cce``) gives the converged model 1.20 of the bound with an interaction of +3.36 ps, stored alpha and beta within 0.0015 ps per mV of the converged ones, and every aged pair within 0.44 of the bound. The tool loads a three-state output by the index less its own capacitance, as its tables were made. The disable arc meets the acceptance at 0.61 of the bound with its own delay measure, and ebufn_2's A to Z arc at 0.62.

Before the changes of section Crossings the stored alpha of buf_8's rise_transition differed from the converged one by up to +0.086 ps per mV, and nor4_1 D-Y and o2bb2ai_1 B1-Y missed the acceptance by 1.17 and 1.11 times the bound with their stored tables while converged alpha and beta gave 0.92 and 0.73 (the same tool, on the tables of commit 30de99a, SHA-256 ``e4fe7de1df8c``). With the tables of commit 93525b0 the check itself gives them 0.92 and 0.73.


Paths
-----

A path is a chain of the library's cells that OpenSTA times on the library of each age and that ngspice replays from the kit's transistors at the same age. ``wearpath/paths.py`` describes each path, and ``python paths/generate.py`` writes its structural Verilog, its SDC and its SPEF into ``paths/`` from that description. Each written file's first line names the generator, and ``tests/test_path_files.py`` regenerates them and compares. The SPEF gives every net a resistor of 20 ohm and a capacitor of 0.8 fF for each pin other than its driver. A net of several drivers meets at a hub node. ``python -m wearpath.path_check`` (``make paths``) runs both sides and judges them.

P2 is built. P1, which runs through fa_1, is not, since fa_1 lies outside the CI sample. It stands as ``paths:P1-mixed``.

=========  ========  =================  ==============================================  ==========================
stage      cell      arc                held side inputs and state                       edges
=========  ========  =================  ==============================================  ==========================
u1         nand2_1   A to Y             B at 1, the arc's one state                      A falls, Y rises
u2         inv_1     A to Y             none                                             A rises, Y falls
u3         ebufn_2   TE_B to Z, enable  A at 1                                           TE_B falls, Z rises
u4         ebufn_2   none               TE_B at 1, so Z is held off, and A at 0          none
=========  ========  =================  ==============================================  ==========================

P2's source ``in`` has an input transition of 0.1 ns, and its sink ``out``, the net that u3 and u4 share, carries 10 fF. The SDC holds every side input with ``set_case_analysis``. P2 is timed on its falling source edge alone, since the rising one reaches Z through the disable arc, which takes no part in the path checks.

OpenSTA
~~~~~~~

``sta/time_paths.tcl`` reads one age's library, the netlist, the SPEF and the SDC, and reports the path by its named edges on every stage (``-fall_from``, ``-rise_through`` or ``-fall_through`` on each stage's input, ``-rise_to``), for max and for min, as a text report at ``-digits 6``. ``wearpath/timing.py`` reads it and holds three things.

* Every arc on the path has the timing type and the edges of its stage, read with ``report_edges``.
* Each driver's net load in ``report_net`` equals the SPEF's capacitance plus the library's pin capacitances of its loads and the sink's load, and for Z the driver's own pin capacitance too, within 0.1 fF.
* The SDF written with ``write_sdf -digits 6`` and read back in a new session gives the same arrival within 0.1 ps, and annotates every arc of the path.

OpenSTA 3.1.0 writes an enable arc's Z1 and Z0 delays in the rise and fall places of a two-value IOPATH, and its reader takes only the 01 and 10 places of such an IOPATH. The enable arc would therefore come back unannotated and be timed from the library again. The project moves those two values to the fourth and sixth places of the six-value form (01, 10, 0Z, Z1, 1Z, Z0) before the SDF is read back, so the written SDF annotates every arc. ``tests/test_timing.py`` plants 1 ps on the enable IOPATH between the sessions and finds the arrival moved. No library writes a disable arc (section Disable delay), so the SDF holds none. The SDF holds the delays of the paths' case analysis, which is what it is valid for.

Replay
~~~~~~

``decks/path.sp.j2`` builds the path from the kit's cell subcircuits with a DC source in series with every gate, the SPEF's resistors and capacitors, the SDC's ramp (0.1 ns from 20 to 80 %) and load, and the held side inputs. One deck holds every age in its control loop and shifts every NMOS gate source by the age's NMOS shift and every PMOS one by its PMOS shift, as the aged libraries were written (section Aged libraries). It steps by at most 0.2 ps with the arc decks' truncation factor, and measures the path from the source to the sink and every stage from its input pin to its output pin at the header's thresholds. Z has no driver until u3 is enabled, so the deck holds the sink at 0 V through the operating point and lets it go 10 ps before the edge, as the enable deck does. A failed ``meas``, a stage that ends away from the rail of its edge, or a source ramp more than 0.5 % off its transition fails the path.

Checks
~~~~~~

OpenSTA's arrival must lie within 10 % of the replay's at every age, for max and for min. Its change from fresh must equal the replay's within a third of the replay's change or 2 ps, whichever is larger, so that a missing, doubled or wrong-signed ageing fails where the 10 % would hide it. ``tests/test_replay.py`` replays P2 with every shift doubled and finds the nbti and bti changes miss, while pbti's change of 0.64 ps lies within the 2 ps floor either way. It also holds the replay's nand2_1 stage to the fresh library's ``cell_rise`` at the stage's own input slew and load by hand, 76.770 ps against 77.856 ps within 5 %, where ``cell_fall`` gives 54.987 ps. A path that misses fails ``make paths``, since an accuracy gate never stands on the pending list. The check also fails while a row stands for a path or SDF round trip that passes.

Stage boundaries move between OpenSTA and the replay where a stage drives ebufn_2's TE_B. In a trial on the tables of the CI run on commit b6b5cca, OpenSTA gave u2 35.249 ps and u3 160.713 ps, and the replay 31.185 ps and 165.746 ps, while the whole path agreed within 0.14 ps. OpenSTA loads u2 by TE_B's fall capacitance, and the replay by the gate itself. Where the 4 ps between the two stages go was not probed. The checks judge the whole path.

Liberty header
--------------

The header of the written library is copied value for value from the kit's header of the corner, read with liberty-parser. It covers the delay model, the units, the thresholds, the slew derate, the ``nom_`` values, the default operating conditions, ``capacitive_load_unit``, ``voltage_map`` and the ``operating_conditions`` group. A test compares every written header attribute with the kit's. Cell areas come from the kit's LEF, and each plain output's ``max_capacitance`` is the top of the cell's load range (section Three-state outputs gives Z's).

Rules for parts not built yet
-----------------------------

The second review of the plan (issue 4) gave three cases that the parts below must handle. Each part follows its rule when it is built, and until then stands on the pending list.

Ages
   BTI stresses a transistor while it conducts, so the level at which a net rests decides which devices age. Besides fresh, nbti, pbti and bti, each arc edge therefore gets an early and a late age. The early age shifts only the transistors that the edge turns off, and the late age every transistor that conducts after the edge. A driver that a side input holds on conducts before and after the edge, so it ages in the late set and never in the early one (Design review, finding 14). A transistor conducts when its gate lies more than half the supply above the lower of its two channel terminals (NMOS) or below the higher one (PMOS), whichever of them the netlist writes as source (finding 15). An output that floats in a vector is held at each rail in turn, and each age takes the level that bounds it (finding 17). Hold is judged at the early age and setup at the late one. The early and late tables are simulated directly at the run's shifts, two conditions in decks of their own, so the grid decks keep their three conditions (finding 16). The run ``python tools/parked_stress.py`` shows the need on buf_8, where both parked levels leave the span of the four ages by up to 11.64 ps at 1.5 ns and 200 fF (Design review, section Second review of the plan, case 1). The early and late ages stand as ``age:tt:early`` and ``age:tt:late``.

Paths
   A wrong library path or a writer fault can hand OpenSTA the fresh tables at an aged age, and a fault can double the ageing. Both pass the 10 % limit on the whole delay whenever ageing adds less than about a tenth to the path's delay. For every path and age, the change from fresh to aged in OpenSTA is therefore compared with the change in the ngspice replay, beside the limit on the whole delay. A missing or doubled change misses by the whole change and a wrong sign by twice it, so the limit on the change lies well below the change itself. The paths stand as ``paths:P1-mixed`` to ``paths:P4-hold``.

Spread
   A fault that changes the size law changes every drawn shift, so one deck per sample would send every sample deck past the cache and make the fault command rerun the whole Monte Carlo. The two lone arcs (buf_8 and nor4_1) therefore run in their own decks, each deck holding many samples that it sets with ``alter``. The spread check counts distinct samples instead of decks, and the command of the size-law fault runs only these decks. The spread stands as ``spread:monte-carlo`` and the fault as ``fault:size_scaling_inverted``.
