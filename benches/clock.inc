* CLK: 200 kHz through 1 kOhm, 10 ns edges drawn as ten 1 ns segments, which keeps each time step
* inside an edge to 1 ns (doc/notes/long-run-options.md)
VCLK CLKS 0 PWL(0 0 2.5u 0 2501n {0.1*vdd} 2502n {0.2*vdd} 2503n {0.3*vdd} 2504n {0.4*vdd} 2505n
+ {0.5*vdd} 2506n {0.6*vdd} 2507n {0.7*vdd} 2508n {0.8*vdd} 2509n {0.9*vdd} 2510n {1*vdd} 5u {vdd}
+ 5001n {0.9*vdd} 5002n {0.8*vdd} 5003n {0.7*vdd} 5004n {0.6*vdd} 5005n {0.5*vdd} 5006n {0.4*vdd}
+ 5007n {0.3*vdd} 5008n {0.2*vdd} 5009n {0.1*vdd} 5010n {0*vdd} 7.5u 0) r=2.5u
RCLK CLKS CLK 1k
