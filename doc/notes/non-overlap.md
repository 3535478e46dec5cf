# Non-overlap of the phases too short

The first cut of kt_phases delayed each phase through 31 kOhm and 0.25 pF. Its transient
at tt gave 7.4 ns between one phase falling and the other rising, against 10 to 20 ns.

Fix: 62 kOhm (rppd, 0.5 um by 120 um) in each delay. Transients of kt_phases alone now
give 12.6 ns at tt, 14.9 ns at slow and 10.8 ns at fast, in both directions.
