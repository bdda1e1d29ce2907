Stage junction study
====================

The pump stage was chosen by running five-stage chains of candidate stages on the schematic,
with every well junction modelled. This page gives the candidates, the figures of each run and
the choice. The limit is 300 mV of forward bias on any body, well or substrate junction at any
time, and the reach target is an open-loop output of at least V_trip + 0.25 V = 5.53 V at
10 uA.

How the runs were made
----------------------

Each candidate is a hand netlist in ``benches/study/candidates.spice``, with source and drain
areas of W x 0.29 um so that the MOS junctions conduct. ``benches/study/chain_study.tcl``
writes a deck of five stages and the output stage as first drawn (two native diodes, two MIM
units on node 6), adds the p-well to deep n-well and deep n-well to substrate junctions as
plain diodes (``benches/junctions.spice``; 80 um2 and 40 um, 200 um2 and 60 um), drives the
two phases through 10 Ohm with an edge and a gap of a fiftieth of the 10 ns period each, and
loads VPP with 10 pF, 18 pF of output capacitor and the load current from 1 us. Every stage
has two 30 x 30 um MIM units. A ramp of R cycles lifts the clock swing linearly from 0 to VDD
over the first R periods, standing for a ramped driver supply in clkgen. The clocks start after
two periods and the run lasts 700 periods. "Enable" is the worst forward bias from the start to
50 periods after the ramp ends, that is to 2 + R + 50 periods, and "steady" the worst in the
last 100 periods, over all junctions of all stages. The enable window never ends before
252 periods (2.52 us), the window of the chain bench (``benches/chain.spice``), so the
candidates without a ramp (A, B, C) are judged over as long a start as the bench. The output is
the average over the last 100 periods.

You can repeat a row with ``benches/study/run.sh NAME CORNER RAMP V1 V2 V3 V4 V5`` (for
example ``benches/study/run.sh J tt_27 200 st_v1 st_v1 st_v1 st_v1 st_v1``), which prints the
figures of each junction kind and the time at which each kind peaked at enable, and the
returned charge with
``benches/study/stage_run.sh CANDIDATE CORNER`` (the one-stage bench at 45 uA).

Candidates
----------

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - name
     - stage
     - devices
     - ramp (cycles)
   * - A
     - as first built: p-well at PREV, deep n-well and MP's n-well at NEXT, MP 2.03 um
       (``st_v0``)
     - 4 MOS, 2 MIM
     - 0
   * - B
     - wells selected: p-well the lower of PREV and NODE (two nfets), deep n-well with MP's
       n-well the higher of NODE and NEXT (two pfets), selectors 1.0/0.5 um, MP 8.12 um
       (``st_v1``)
     - 8 MOS, 2 MIM
     - 0
   * - C
     - as B, and MP in an n-well of its own, the higher of NEXT and GATE (``st_v2``)
     - 10 MOS, 2 MIM
     - 0
   * - D
     - stage 1 a native diode only (``st_n1``), stages 2 to 5 as B
     - 1 + 4 x 8 MOS
     - 200
   * - E
     - stage 1 a native diode only, stages 2 to 5 as C
     - 1 + 4 x 10 MOS
     - 200
   * - F
     - C in all five stages
     - 10 MOS, 2 MIM
     - 200
   * - J
     - B in all five stages
     - 8 MOS, 2 MIM
     - 200

A last candidate, T, ties each p-well to node k - 2 and each deep n-well to node k + 2 (stage 1's
p-well to VSS, stage 5's deep n-well to VPP), so that no well floats (``st_t2``, two more ports).

Variants of D and J were also run, each with the 200-cycle ramp: selectors of 2 um (G on D, K
on J) and 4 um (H on D), a 5 x 5 um MIM from the p-well to PREV on H (I), and one from the
n-well to NEXT in all five stages of J (N).

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - name
     - stages 1 to 5
     - change
   * - G
     - ``st_n1``, then ``st_w2`` four times
     - D with 2 um selectors
   * - H
     - ``st_n1``, then ``st_w4`` four times
     - D with 4 um selectors
   * - I
     - ``st_n1``, then ``st_c4`` four times
     - H with a p-well MIM to PREV
   * - K
     - ``st_w2`` five times
     - J with 2 um selectors
   * - N
     - ``st_n4`` five times
     - J with an n-well MIM to NEXT
   * - T
     - ``st_t2`` five times
     - wells two nodes away

Results at the CI corners
-------------------------

Worst forward bias (mV) at enable and in steady state, the time of the enable peak (ns), and the
open-loop output (V) at 10 uA and 45 uA, at tt 27 C / ss 120 C / ff -40 C. The figures come
from ``benches/study/run.sh`` (with ``ILOAD_UA=45`` for the 45 uA column) on branch i19-study
before commit. The returned charge is the one-stage bench's ``q_rev_fc`` at 45 uA on the
candidate's schematic (``benches/study/stage_run.sh`` after ``make layout``, because the bench
takes its well junctions from the drawn wells). An asterisk marks a figure that differs from
this page as committed at e17d4e2, whose enable window ended at 1.02 us, and the earlier figure
follows in brackets.

.. list-table::
   :header-rows: 1
   :widths: 6 18 14 16 16 16 14

   * - name
     - enable (mV)
     - enable peak (ns)
     - steady (mV)
     - output at 10 uA (V)
     - output at 45 uA (V)
     - q_rev (fC)
   * - A
     - 1160 / 1099 / 1225
     - 30 / 30 / 35
     - 538 / 569 / 568
     - 5.712 / 5.767 / 5.648
     - 4.917 / 4.847 / 4.962
     - 64.5 / 73.3* (73.2) / 56.5
   * - B
     - 1087 / 1075 / 1179
     - 25 / 20 / 25
     - 374 / 357 / 385
     - 5.652 / 5.684 / 5.599
     -
     -
   * - C
     - 1140 / 1088 / no result
     - 25 / 20 / no result
     - 683 / 667 / no result
     - 5.638 / 5.660 / no result
     -
     -
   * - D
     - 690 / 559 / 694* (658)
     - 1000 / 880 / 1080
     - 317 / 308 / 328
     - 5.368 / 5.386 / 5.318
     - 4.239 / 4.023 / 4.345
     -
   * - E
     - 638 / 639* (580) / 726
     - 905 / 2515 / 925
     - 661 / 659 / 627
     - 5.353 / 5.363 / 5.300
     -
     -
   * - F
     - 638 / 634* (581) / 724
     - 905 / 2395 / 925
     - 693 / 680 / 660
     - 5.609 / 5.586 / 5.572
     -
     -
   * - J
     - 690 / 559 / 709* (657)
     - 1000 / 880 / 1230
     - 373 / 360 / 386
     - 5.620 / 5.609 / 5.586
     - 4.404 / 4.149 / 4.552
     - 80.3* (80.2) / 100.6* (101.0) / 70.5* (69.4)

The enable peak is on the p-well for A and on the n-well for every other row. A, B and C peak
at the first clock edges. D and J peak after 1.02 us at ff -40 C, so their figures there rise
by 36 and 52 mV. E and F at ss 120 C peak late in the window, as their n-well climbs towards its
steady figure, and rise by 59 and 53 mV. Every other enable figure peaked before 1.02 us and is
unchanged, and so is every steady and output figure. The returned charge does not depend on
the window. It moved by up to 1.1 fC because the only input of the stage bench that is built
rather than committed is the wells file of the layout, and the one that the earlier runs used
is not recorded. The run of C at ff -40 C stopped on a collapsed time step at 20 ns and gave no
figures.

The variants gave these figures, in the same form:

.. list-table::
   :header-rows: 1
   :widths: 6 26 18 20 24

   * - name
     - enable (mV)
     - enable peak (ns)
     - steady (mV)
     - output at 10 uA (V)
   * - G
     - 695 / 558 / 724* (655)
     - 1000 / 870 / 1070
     - 349 / 361 / 315
     - 5.355 / 5.375 / 5.304
   * - H
     - 678 / 551 / 707* (640)
     - 1000 / 860 / 1080
     - 353 / 391 / 296
     - 5.326 / 5.351 / 5.273
   * - I
     - no result / 560 / 732* (614)
     - no result / 860 / 1070
     - no result / 327 / 282
     - no result / 5.388 / 5.271
   * - K
     - 694 / 558 / 730* (654)
     - 1000 / 870 / 1220
     - 434 / 435 / 412
     - 5.602 / 5.593 / 5.568
   * - N
     - 728* (649) / 622 / 849* (654)
     - 1100 / 940 / 1330
     - 524 / 500 / 544
     - 5.640 / 5.651 / 5.589
   * - T
     - no result / 1040* (706) / no result
     - no result / 2015 / no result
     - no result / 817 / no result
     - no result / 5.396 / no result

The committed page gave only the steady figures of G, H, I, K and N, and for T the p-well's
547 mV at enable. The earlier enable figures above are from the same decks with the window cut
back to 1.02 us, which also gives the committed figures of the rows A to J. T's n-well reached
706 mV within 1.02 us and 1040 mV at 2.02 us, as the ramp ends. The runs of I at tt 27 C and
of T at ff -40 C stopped on a collapsed time step at 0.77 us. The run of T at tt 27 C does not
stop but its time step collapses at 1.14 us, where it still stood after 40 minutes, so it was
stopped and gave no figures. None of the variants comes under 550 mV at enable.

Results at the crossings
------------------------

The best two, J and D, were run at four crossings: ss -40 C with passives low, ff 120 C with
passives high at 1.0 V, ss 120 C with passives low and ff -40 C with passives high
(``benches/study/run.sh`` with the corners ``ss_m40_lo``, ``ff_120_hi_1v0``, ``ss_120_lo`` and
``ff_m40_hi``, on branch i19-study before commit). Enable / steady (mV) and output at 10 uA (V),
with the asterisk as above:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - crossing
     - J
     - D
   * - ss -40 C, passives low
     - 818* (709) / 340, 5.126
     - 823* (710) / 320, 4.890
   * - ff 120 C, passives high, 1.0 V
     - 494 / 335, 4.618
     - 494 / 277, 4.458
   * - ss 120 C, passives low
     - 557 / 363, 5.527
     - 557 / 308, 5.310
   * - ff -40 C, passives high
     - 705* (656) / 388, 5.703
     - 710* (658) / 325, 5.426

Both peak on the n-well, at 1.15 us at ss -40 C, 0.81 us at ff 120 C, 0.88 us at ss 120 C, and
1.22 us (J) and 1.06 us (D) at ff -40 C.

What the runs show
------------------

Selecting the wells cuts the steady-state figure from 540 to 570 mV to 360 to 390 mV, and the
ramp cuts the enable figure from 1.1 to 1.2 V to 560 to 730 mV. The worst junction left in
steady state is the deep n-well's own n-well against NEXT in the first stage, and the p-well
against PREV: a selected well floats while its two terminals sit within a threshold of each
other, which happens in every transfer (PREV and NODE, or NODE and NEXT, differ by only the
switch's drop), and the next clock edge then moves one terminal past the floating well before
the selector turns on. Wider selectors couple the n-well to NODE's falling edge through their
gates and make the n-well figure worse. Wells tied two nodes away (T) hold everywhere but at the
top, where the native output stage's drop breaks the ladder that the ties assume. At enable
their n-well reaches 1040 mV at ss 120 C as the ramp ends. They may be worth a second run once
the output stage has boosted switches. An own n-well for MP (C, E, F) is worse still, because
GATE and NEXT also part by less than a threshold. A native first stage (D) brings the steady
figure to 308 to 328 mV but costs 0.25 V of output at 10 uA, so the pump misses the reach target
at every corner. The enable figure is set by the n-well, mostly while the swing ramps. A slower
ramp lowers it only a little and takes 10 us, against the 6 us settling row. A 1,000-cycle ramp
on J gave 609 / 460 / 694 mV at the three CI corners, peaking at 5.5 / 3.8 / 5.7 us, part way up
the ramp (``benches/study/run.sh J1000 CORNER 1000 st_v1 st_v1 st_v1 st_v1 st_v1 50 50 1100``,
which runs 1,100 periods so that its window of 1,052 periods fits). The 259 to 397 mV that this
page gave before covered only the first microsecond, a tenth of that ramp.

At 45 uA the selected wells lose 0.5 to 0.7 V against the stage as first built, because MS's
p-well no longer sits at PREV during the transfer, so MS loses the forward body bias that
lowered its threshold.

The choice
----------

J is the drawn stage: wells selected in all five stages, MP 8.12 um, selectors 1.0/0.5 um, two
MIM units a stage, and a 200-cycle ramp of the clock swing at enable. It has the best
steady-state figure among the candidates that keep the reach at 10 uA at the three CI corners
(5.59 to 5.62 V against 5.53 V), and among those it also has the lowest enable figure at its
worst corner (709 mV at ff -40 C, against 724 mV for F). With the enable window of the chain
bench it is no longer the best of all candidates at enable: D, which tied J with the earlier
window (690 mV at tt 27 C), now comes lower at its worst corner (694 against 709 mV at ff -40
C), and so does the variant H (707 mV), but both miss the reach target, so the choice stands. J
meets neither junction limit: 360 to 390 mV in steady state and 560 to 710 mV at enable stay
open as ``unmet:`` rows with these runs as their attempts. It misses the reach at ss -40 C with
passives low (5.13 V) and at 1.0 V supply (4.62 V at ff 120 C), where the output stage's native
diodes set the reach (the boosted output stage is part of pump_core), and it lowers the 45 uA
output.
