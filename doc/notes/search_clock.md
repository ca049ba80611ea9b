# The search against a clock off its 10 MHz

The search samples the comparator three CLK periods after the step, so the time that it measures,
and with it the boundary between two codes, scales with the CLK period. A clock 2% fast asks the
filter for the same fraction of its step in 2% less time, so the boundary moves 2% up in cutoff,
and a clock 2% slow moves it 2% down.

`make search-clock` runs the searched bench at tt with CLK at 9.8 and 10.2 MHz (the deck's
clk_period at 102.04 and 98.04 ns), core and bias extracted, the other blocks as schematics, on the
tree of commit 0e39f11. The figures at 10 MHz come from the sign-off run of 93199b7 on the same
machine, whose searched bench is the same at 10 MHz.

| CLK | Code kept | Cutoff on it | CAL to READY |
|---|---|---|---|
| 9.8 MHz | 10 | 1.001 MHz | 17.17 µs |
| 10 MHz | 10 | 1.001 MHz | 16.83 µs |
| 10.2 MHz | 11 | 1.050 MHz | 16.50 µs |

At tt the nominal die sits close enough to the boundary between codes 10 and 11 that 2% of fast
clock tips it one code up, 5% in cutoff. The row search_agreement reads 1 at 10.2 MHz, because the
bench's repeated search steps sample at the fixed 300 ns of a 10 MHz clock.

The datasheet asks for CLK within ±0.5% of 10 MHz while a search runs, so that the clock moves the
boundary by no more than the largest term of the search's own error budget (the step response
against the cutoff, ±0.5%). A crystal or a trimmed on-chip oscillator meets this; an untrimmed RC
oscillator does not.
