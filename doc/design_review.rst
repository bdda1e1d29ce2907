Design review: cases from the second review of the plan
=========================================================

Cases from the second review of the plan (issue 7) that held, in brief. Each names the
simulation that showed it and the row of the project's configuration that now keeps it. The
first review's findings and what covers them are in ``docs/review.md``.

Case 1: body junctions conduct at enable, and no planned check would see it
----------------------------------------------------------------------------

The plan lets a switch's body sit at a node "whose junction stays reversed over the whole
cycle", and its rating check (the ``soa`` row) lists only gate and drain limits. In the stage as
drawn (MS and MN in a p-well at the previous node, MP in the deep n-well's ring at the next
node) the junctions stay reversed in an ideal steady state, but not at enable and not in the
non-overlap gaps:

- At enable, a falling clock edge drives node 2, whose charge has just moved on to node 3, to
  about -0.2 V: the first stage's p-well (at VDD) then sits about 1.4 V above its deep n-well,
  and node 2's native diode is forward against the substrate. After 1 us of pumping the worst
  junction is still about 0.68 V forward (five schematic stages at tt, ``benches/start.spice``).
- In steady state at 45 uA the p-well at the previous node is up to 0.32 V above MS's source at
  the start of a transfer, because NODE has lost charge back through MS in the gap before it
  (``benches/stage.spice``, extracted, ff_m40).

The limit is 300 mV of forward bias: at 120 C the kit's n+/p-well diode passes under 1 % of the
charge that the 10 uA load takes per cycle there, and the whole of it near 0.55 V. Kept as rows
``stage_body_fwd`` and ``start_body_fwd`` of ``signoff/vpp_pump.toml`` (stretch until met, with
their ``unmet:`` rows in ``signoff/pending``); the ``soa`` row's check and the ``reg`` bench,
not built yet, carry the rule in their pending rows' descriptions. The fix at the cause is a
start-up scheme (node precharge or a ramped clock swing) and a shorter non-overlap; neither is
built yet.
