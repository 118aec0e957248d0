Window gain error
=================

At ff_hot the levels row misses by 0.037 LSB (0.537 LSB at code 255 in ``make signoff``), and
the large levels come out high at every corner (code 255 at 255.12, 254.83 and 255.54 LSB at tt,
ss_cold and ff_hot). The weights of the large elements read low against their currents.

A scratch run of elmis_sink with int held at 1.5 V measured the charge of windows of 800 and
1600 ns at two currents (0.34 and 4.8 uA). The charge has a constant part of 12 to 19 fC, which
is node o's charge at the window start and cancels with the pedestal, and a part that grows with
the current as if the window were 0.77 ns (tt), 0.81 ns (ss_cold) and 0.85 ns (ff_hot) short of
800 ns. That is a gain error of about 0.1 % on every weight, against the 0.15 ns of window skew
that the budget allows. Delaying the mute pull-down by two inverters took only 0.15 ns of it
off, so the skew is mostly in how fast the cascode stops, not in the switch edges, and that
change was not kept.

The rest of the ff_hot error (a further 0.1 to 0.2 % on elements 8 to 11) is not explained yet.
The leakage into int in the restore state is 7 pA at ff_hot (0.06 %). The row stays in
signoff/pending until the window is matched.
