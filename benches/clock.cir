* bench clock

* clock from 50 Ohm with 0.5 ns edges, rising first at start and then every period
* The PSP devices have no voltage limiting through OSDI, so Newton can diverge in a step that
* takes the clock through the logic thresholds at once, and ngspice 45 starts every smaller retry
* from the failed iterate (NaN) until "timestep too small". Two things keep those steps short:
* - each edge is a straight line with corners at 30, 50 and 70 % of its swing; each corner is a
*   breakpoint, after which ngspice steps at most a tenth of the next segment;
* - the waveform is a repeating PWL whose period starts in the middle of the low phase. At the
*   start of a pulse source's period ngspice can find the time within the period one rounding
*   error short of a full period, set no breakpoint at the end of the rise, and step across the
*   whole edge.
.subckt bench_clock clk start=125n period=250n level=1.2
vsource source 0 pwl(0 0 {period/4} 0
+ {period/4+0.15n} {0.3*level} {period/4+0.25n} {0.5*level} {period/4+0.35n} {0.7*level}
+ {period/4+0.5n} {level} {period*3/4} {level}
+ {period*3/4+0.15n} {0.7*level} {period*3/4+0.25n} {0.5*level} {period*3/4+0.35n} {0.3*level}
+ {period*3/4+0.5n} 0 {period} 0) r=0 td={start-period/4}
rsource source clk 50
.ends
