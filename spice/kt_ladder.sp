.subckt kt_ladder VREFQ VSS ENH T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15

* SEGMENTS
* 74 squares each, 306 kOhm in all at tt, so the ladder draws 3.6 uA at tt and
* 4.7 uA at most (bcs, 1.122 V)
xr16 VREFQ T15 VSS rppd w=1u l=74u b=0
xr15 T15 T14 VSS rppd w=1u l=74u b=0
xr14 T14 T13 VSS rppd w=1u l=74u b=0
xr13 T13 T12 VSS rppd w=1u l=74u b=0
xr12 T12 T11 VSS rppd w=1u l=74u b=0
xr11 T11 T10 VSS rppd w=1u l=74u b=0
xr10 T10 T9 VSS rppd w=1u l=74u b=0
xr9 T9 T8 VSS rppd w=1u l=74u b=0
xr8 T8 T7 VSS rppd w=1u l=74u b=0
xr7 T7 T6 VSS rppd w=1u l=74u b=0
xr6 T6 T5 VSS rppd w=1u l=74u b=0
xr5 T5 T4 VSS rppd w=1u l=74u b=0
xr4 T4 T3 VSS rppd w=1u l=74u b=0
xr3 T3 T2 VSS rppd w=1u l=74u b=0
xr2 T2 T1 VSS rppd w=1u l=74u b=0
xr1 T1 T0 VSS rppd w=1u l=74u b=0

* ENABLE SWITCH
* Placed at the bottom, where its gate sees the full AVDD. About 0.4 kOhm against
* 306 kOhm, so it scales the tap differences by less than 0.2 %.
xms T0 ENH VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* WIRE LOADS
cw_t0 T0 VSS 2f

.ends kt_ladder
