# Review table

Each finding of the design review of the plan (R1 to R12) and of the second review of the plan
(cases S1 to S3), with the test or run that shows it handled, or the pending row that says it is
not handled yet. A figure names the run that made it: `sim BENCH CORNERS` stands for
`signoff sim signoff/gmc_filter.toml BENCH --corner CORNERS --samples 0` on the tree of the commit
named, and "CI" for the whole `signoff run` that `.ci/run` makes.

REVIEW_ROWS
