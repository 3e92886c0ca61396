# Design review table of niala-mdac

The findings of the design review of the plan (F1 to F9) and the cases of
its second reading (issue 4, cases 1 to 4), each with the run that shows
it and its result. "Run" names a bench of signoff/mdac.toml; every bench
runs at the five corners in `signoff run signoff/mdac.toml`, and one corner
at a time with `signoff sim signoff/mdac.toml BENCH --corner CORNER`.
Figures below were read from the runs named in the last column, at the
commit that changed this file; RESULTS marks where they stand.

RESULTS
