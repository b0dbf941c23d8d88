# wip/
Unlanded work kept as a patch (apply on main with `git apply --3way wip/s8-integration.patch`); see the session note.
- s8-integration.patch: issue-5 views for all 16 row cells (placer pin-access rule, 5x5 Liberty at tt/ss,
  block with every cell, pin-access/LEF checks), the `add4`/`add16` cmmf adder array with its z3 track
  router, landings and self-timed bench, our column of `ixslice compare`, and the frame's thin met1
  wires (0.14 um between mcon pads). Against 02c2777. Blocker: with the pin-access re-solve and
  thin wires, cmmf_sum needs a 1.041 ns evaluate pulse at ss 1.6 V (was 0.809 ns), so
  `truth-ss cmmf_sum` (1 ns pulse) fails; the views part costs ~290 CPU-min on 8 oversubscribed cores.
