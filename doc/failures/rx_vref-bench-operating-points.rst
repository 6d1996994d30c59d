VREF bench spent minutes on operating points
============================================

The first version of the byte's VREF bench kept the old code loop of 64 operating points. With eight DQ fronts
on the node, each operating point needed dynamic gmin stepping and took about 20 s, so the ladder's transfer alone
would have cost over 20 minutes a corner (``signoff sim signoff/damrx.toml vref --corner tt``, stopped after 14
points). The slicer latches and the idle squarers have no easy starting point. The static codes now come from one
swept source through behavioural bit sources in the bench, and a dc sweep solves each code from the one before,
which takes seconds. The next run at tt lost its settling figures because vectors assigned as const.NAME from
another plot were not found after the transient, so the bench now switches to the const plot before it sets them.
