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
over the first R periods, standing for a ramped driver supply in clkgen. The run lasts 700
periods. "Enable" is the worst forward bias from the start to 1.02 us and "steady" the worst in
the last 100 periods, over all junctions of all stages. The output is the average over the last
100 periods.

You can repeat a row with ``benches/study/run.sh NAME CORNER RAMP V1 V2 V3 V4 V5`` (for
example ``benches/study/run.sh J tt_27 200 st_v1 st_v1 st_v1 st_v1 st_v1``), which prints the
figures of each junction kind, and the returned charge with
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

Three variants of D and J were also run: selectors of 2 um (G, and K for J) and 4 um (H), a
5 x 5 um MIM from the p-well to PREV (I) and one from the n-well to NEXT in every stage (N).

Results at the CI corners
-------------------------

Worst forward bias (mV) at enable and in steady state, and the open-loop output (V) at 10 uA
and 45 uA, at tt 27 C / ss 120 C / ff -40 C (runs of ``benches/study/run.sh``, and of
``chain_study.tcl`` with 45 uA, before commit of this page). The returned charge is the
one-stage bench's ``q_rev_fc`` at 45 uA on the candidate's schematic
(``benches/study/stage_run.sh``).

.. list-table::
   :header-rows: 1
   :widths: 6 20 20 20 20 14

   * - name
     - enable (mV)
     - steady (mV)
     - output at 10 uA (V)
     - output at 45 uA (V)
     - q_rev (fC)
   * - A
     - 1160 / 1099 / 1225
     - 538 / 569 / 568
     - 5.712 / 5.767 / 5.648
     - 4.917 / 4.847 / 4.962
     - 64.5 / 73.2 / 56.5
   * - B
     - 1087 / 1075 / 1179
     - 374 / 357 / 385
     - 5.652 / 5.684 / 5.599
     -
     -
   * - C
     - 1140 / 1088 / no result
     - 683 / 667 / no result
     - 5.638 / 5.660 / no result
     -
     -
   * - D
     - 690 / 559 / 658
     - 317 / 308 / 328
     - 5.368 / 5.386 / 5.318
     - 4.239 / 4.023 / 4.345
     -
   * - E
     - 638 / 580 / 726
     - 661 / 659 / 627
     - 5.353 / 5.363 / 5.300
     -
     -
   * - F
     - 638 / 581 / 724
     - 693 / 680 / 660
     - 5.609 / 5.586 / 5.572
     -
     -
   * - J
     - 690 / 559 / 657
     - 373 / 360 / 386
     - 5.620 / 5.609 / 5.586
     - 4.404 / 4.149 / 4.552
     - 80.2 / 101.0 / 69.4

The run of C at ff -40 C stopped on a collapsed time step and gave no figures. T gave 547 and
311 mV at enable and in steady state on the p-well at ss 120 C, but 817 mV on the n-well of
stage 4, where node 6 sits about 0.8 V below node 5's peak because the output stage's native
diode drops that much, and 5.396 V of output. Its runs at tt and ff stopped on a collapsed time
step. The variants gave
in steady state 349 / 361 / 315 mV (G), 353 / 391 / 296 mV (H), 434 / 435 / 412 mV (K) and
524 / 500 / 544 mV (N), and I gave 327 mV at ss and 282 mV at ff (its run at tt stopped on a collapsed time step). None of them came under 550 mV at enable.

Results at the crossings
------------------------

The best two, J and D, were run at four crossings: ss -40 C with passives low, ff 120 C with
passives high at 1.0 V, ss 120 C with passives low and ff -40 C with passives high. Enable /
steady (mV) and output at 10 uA (V):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - crossing
     - J
     - D
   * - ss -40 C, passives low
     - 709 / 340, 5.126
     - 710 / 320, 4.890
   * - ff 120 C, passives high, 1.0 V
     - 494 / 335, 4.618
     - 494 / 277, 4.458
   * - ss 120 C, passives low
     - 557 / 363, 5.527
     - 557 / 308, 5.310
   * - ff -40 C, passives high
     - 656 / 388, 5.703
     - 658 / 325, 5.426

What the runs show
------------------

Selecting the wells cuts the steady-state figure from 540 to 570 mV to 360 to 390 mV, and the
ramp cuts the enable figure from 1.1 to 1.2 V to 560 to 690 mV. The worst junction left in
steady state is the deep n-well's own n-well against NEXT in the first stage, and the p-well
against PREV: a selected well floats while its two terminals sit within a threshold of each
other, which happens in every transfer (PREV and NODE, or NODE and NEXT, differ by only the
switch's drop), and the next clock edge then moves one terminal past the floating well before
the selector turns on. Wider selectors couple the n-well to NODE's falling edge through their
gates and make the n-well figure worse. Wells tied two nodes away (T) hold everywhere but at the top, where the native output stage's
drop breaks the ladder that the ties assume. They may be worth a second run once the output
stage has boosted switches. An own n-well for MP (C, E, F) is worse still, because
GATE and NEXT also part by less than a threshold. A native first stage (D) brings the steady
figure to 308 to 328 mV but costs 0.25 V of output at 10 uA, so the pump misses the reach
target at every corner. The enable figure is the n-well against GATE or NEXT while the swing
ramps; a slower ramp lowers it (a 1,000-cycle ramp gave 259 to 397 mV in the first microsecond)
but takes 10 us, against the 6 us settling row.

At 45 uA the selected wells lose 0.5 to 0.7 V against the stage as first built, because MS's
p-well no longer sits at PREV during the transfer, so MS loses the forward body bias that
lowered its threshold.

The choice
----------

J is the drawn stage: wells selected in all five stages, MP 8.12 um, selectors 1.0/0.5 um,
two MIM units a stage, and a 200-cycle ramp of the clock swing at enable. It has the best
steady-state figure among the candidates that keep the reach at 10 uA at the three CI corners
(5.59 to 5.62 V against 5.53 V), and no candidate does better at enable. It meets neither
junction limit: 360 to 390 mV in steady state and 560 to 690 mV at enable stay open as
``unmet:`` rows with these runs as their attempts. It misses the reach at ss -40 C with passives
low (5.13 V) and at 1.0 V supply (4.62 V at ff 120 C), where the output stage's native diodes
set the reach (the boosted output stage is part of pump_core), and it lowers the 45 uA output.
