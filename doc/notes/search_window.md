# Dies searched at 27 C, read over supply and temperature

The row cutoff_searched_27c holds the nominal die of each locked corner in CI. Its 30-sample
version runs outside CI, because each sample repeats the search and seven ac runs, about a minute
of one core: `make search-window`, that is `signoff sim signoff/gurbq.toml searched_window --corner
tt --samples 30`, on the tree of commit 7a728aa with the core and bias extracted and the other
blocks as schematics.

Each die takes the code that the search's decisions find at 27 C and 1.8 V, and its cutoff is read
at −40, 27 and 125 C and at 1.62 and 1.98 V:

| Figure | Lowest of a die | Highest of a die |
|---|---|---|
| Over the 30 dies | 0.962 MHz | 1.065 MHz |
| Mean | 0.980 MHz | 1.033 MHz |
| σ | 0.0106 MHz | 0.0127 MHz |
| Mean − 3σ and mean + 3σ | 0.948 MHz | 1.071 MHz |

- Every die holds 0.92 to 1.08 MHz, and so do both ends at 3σ. The dies took codes 9 to 11.
- On their own pin codes the same 30 seeds read 0.915 to 1.067 MHz (row cutoff_trimmed_die, CI on
  7a728aa), and one die left the limits. The search chooses among steps of 5% where the pins step by 10%, so a
  searched die lands within about ±2.5% of its target instead of ±5.2%.
- The stretch figure, a search at −40 C and a read at 125 C, both at 1.8 V, ran from 0.986 to
  1.048 MHz over the same dies.
