# Area of the drawn scan cell

The 26T cell is drawn at 6.16 by 9.05 um, 55.7 um2 at its pitch (signoff gives 60.8 um2 for its
bounding box, which includes the wells and implants past the pitch), against at most 45 um2.
The 14T storage part keeps its 5.22 um and its metal2 tracks. The scan latch band above its
vdd rail is 3.83 um tall.

## What sets the height

The band holds 12 NMOS and shares the storage pair's pull-up row for the two L2 pull-ups, so it
needs no well of its own. Its NMOS must sit 0.34 um clear of the pull-up well, so the first
band row starts 0.73 um above the vdd rail, and that gap carries the si and sib tracks. A scan
write device next to a storage node column can only take its gate contact above the row, since
the column passes below it, and two band rows are needed:

| row | devices | y, um |
|---|---|---|
| 1 | both scan write stacks (0.84 um), the L2 pull-downs (0.42 um) | 6.25 to 7.09 |
| 2 | both capture stacks (0.65 um) | 7.70 to 8.35 |

Between the rows sit the sca contacts and track, and above row 2 the scb contacts and track.
The capture gates take q and qb on poly from below row 1, so no storage node is wired across
the band in li.

## Attempts

1. Drawn, two rows with 9.22 um height (56.8 um2). DRC and LVS clean.
2. Drawn, the capture gates moved clear of the sca contacts and q taken to its capture gate
   over a poly jog, so row 2 moves down by 0.17 um: 9.05 um (55.7 um2). DRC and LVS clean.
3. Not drawn, worked out on the cell's coordinates: one band row of fully merged strips
   (both scan write stacks in one strip, both capture stacks in another, the L2 pull-downs in
   a third) fills 5.81 of the 5.89 um the row allows. The ends of the scan write strip must
   reach q and qb 1.76 um apart while the storage columns are 2.64 um apart, and each gate
   beside a storage column loses its contact below the row, so the gates and the si, sib,
   sca and scb tracks need a second contact level above the row. That level costs about as
   much height as the second row.

A cell at 45 um2 needs a band of 2.08 um, one row and contacts below it only. The row
reaches that height only if the storage part gives up room, for example the scan write
stacks drawn beside the storage pair, which means redrawing the 14T part.
