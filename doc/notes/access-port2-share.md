# Port 2's access figure

The `access` bench first printed port 2's access as its excess over the slower of ports 0
and 1, in percent. Port 2 is the faster of the two, so the figure was negative (-5.2% at `ss`),
and signoff refused to judge a figure held only by a maximum that its sign alone meets. The
bench now prints `access2_share_pct`, port 2's access as a share of the slower port's in the
same read, and the row `read_access_port2` holds it at 105% at most.

| corner | port 0 | port 1 | port 2 | `access2_share_pct` |
|---|---|---|---|---|
| `tt` | 1.058 ns | 1.131 ns | 1.080 to 1.086 ns | 95.5 to 96.0% |
| `ss` | 1.539 to 1.549 ns | 1.666 to 1.682 ns | 1.579 to 1.597 ns | 94.8 to 95.0% |

Port 1 is the slowest because `rbl1` of column 15 has a grounded guard track on its outer
side, while `rbl0` is helped by the falling `rbl1` of column 14 in this all-ones bench and
`rbl2` has supply tracks on both sides (`signoff sim signoff/regfile.toml access --corner
tt` and `--corner ss`, extracted core and strips).
