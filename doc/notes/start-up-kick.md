# Start-up kick overshoot

With the VCM follower in place the bias bench showed the start-up device (xmsu, 1u/1u)
pulling the PMOS mirror gate to 1.34 V at enable. Every mirror then ran at several times
its current for about 100 ns, vcmr rose to 2.4 V and VCM to 2.0 V.

Fix: xmsu is 0.5u/8u, which limits the kick and still brings the core current within 1 % of
its final value by 1.92 us at every corner in the bias bench. The core's own loop still
overshoots to about twice its final current, and VCM to 1.62 V at tt, and settles within
10 mV of its final value by about 3.5 us after enable.
