# Cycle block cut short by a three-way max

With port 2 added, `model/char_cycle.sp` set its stop time from `max(tper0,tper1,tper2)`. At
`ss` the top run of the read period search then stopped at 31.93 ns, just before port 1's
edge after its fifth read at 31.94 ns, so the bitline level at that edge was never found and
the search failed with "read 4 not measured" on port 1 although every pulse was good. At
`tt` the three periods are closer together and no read went unmeasured.

ngspice's `max` in a parameter expression takes two arguments and gives no error for a
third: it drops the middle one, so `max(1,3,2)` evaluates to 2 and the stop time followed
`tper0` and `tper2` but not the longer `tper1`. The deck now nests it,
`max(max(tper0,tper1),tper2)`.
