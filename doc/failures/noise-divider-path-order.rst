Clock edge off the divider's timing path
========================================

The divider path was traced backwards from the feedback edge, taking for each gate the last crossing before that of the gate it drives. At ss_125C_1v71, cell 3's sm fell at 1.653 ns and its ckb at 1.678 ns, so no ckb edge lay before sm and the run failed. The slave of the end-of-cycle flop opens on its nfet, clocked by in, and ckb follows. At tt_027C_1v80 the search had picked a ckb edge from an earlier cycle without complaint. Cell 3's ckb is no longer on the path, and every crossing must lie within one ring period of the crossing it is traced from.
