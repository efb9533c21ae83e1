# Pulse count reused the previous net's vector

The `pulse` bench counts rising crossings of each watched net with a vector named `above`.
When a watched net did not exist, `let above = v(net) gt vhalf` failed and ngspice kept the
vector of the previous net, so the count silently repeated another net's pulses. The known
answer test of the measurement found it: an ideal stand-in without the idle wordlines gave
16 extra pulses where none existed. Each net now gets vectors of its own name, so a missing
net leaves them undefined, ngspice reports an error, and the run is void.
