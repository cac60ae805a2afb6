# Flow: run time

The flow was meant to take well under 10 minutes. The bench run on commit f5f6201 took 712 s on two cores, and 497 s of it was the detailed routing step: after its first pass the router held 1,773 violations, then 746, 620, 34 and none. Everything else, from synthesis to the final report with its extraction, took about 3.5 minutes. Before the logic was pipelined the same flow took 20 minutes, because timing repair worked on about 200 failing endpoints after the tree and again after global routing, and routing then met about 2,000 violations after its first pass.

This has not been fixed. A lower utilisation or a different layer adjustment may shorten routing, and neither has been tried, because each trial costs a full run.
