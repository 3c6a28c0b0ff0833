Fixed trim code in the chain and start-up benches
=================================================

With the one-pulse window, trim code 3 was the only code whose windows reached
the ring at VRAIL 0.90 V, so the chain and start-up benches used it at every
corner. That hid how the channel runs with the code that the window bench
picks. Both benches now run the same search first (``benches/trim.sp``: the
code whose window at the gates is nearest 200 ps at VRAIL 1.11 V) and pass its
code to their decks.
