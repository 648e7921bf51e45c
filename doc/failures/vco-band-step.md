# Band step of 17% does not fit the range

A graded bank with seven equal steps of 17% spans 3.7 to 1 by itself, more than the 3.5 to 1 of a 400 to 1400 MHz range, before any band has a span of its own. With spans of about 40% of each band's frequency at tt (at least 28% at ss_hot) the steps must be about 14%. We graded the bank for 14% steps (unit groups of 3, 4, 4, 5, 5, 6 and 7 MIM units of 1 by 1 um on each stage), which keeps the typical range near 390 to 1440 MHz and leaves neighbouring bands overlapping by about half a span.
