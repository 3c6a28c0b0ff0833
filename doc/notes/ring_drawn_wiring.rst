Drawn wiring slowed the ring
============================

The first drawing placed every device of a stage in one row and raised each
terminal on Metal2 to a stack of Metal3 tracks above the row. It passed DRC and
LVS, but the extracted core ran at 0.72 GHz at tt, 1.2 V, against 1.49 GHz for
the schematic without wire loads. Each h node carried about 17 fF of wiring
and EN and ENB 49 and 36 fF, twice the budget. Most of it was long, closely
spaced Metal2 risers, many of them supply risers beside gate risers.

The cells were redrawn with an NMOS row on a Metal1 VSS rail, a channel of
tracks, and a PMOS row under a Metal1 VRAIL rail, each PMOS above the NMOS of
its column. Supply diffusions drop straight onto their rails, neighbours on
one net are joined by Metal1, and only the remaining nets rise into the
channel. EN and ENB run at the two edges of the channel. The extracted core
now carries about 5.4 fF of wiring on each h node and 3 fF on each x node,
runs at 1.26 GHz at tt, 1.2 V, and loads EN and ENB with 21.4 and 22.1 fF,
spine included.
