* bench clock

* clock from 50 Ohm with 0.5 ns edges, rising first at start and then every period
* The PSP devices have no voltage limiting through OSDI, so a step across a whole edge can send
* Newton to NaN, and ngspice 45 starts every retry from there. Each edge is a breakpoint at its
* start and at its end, so no step crosses it. The waveform is a PWL that repeats every four
* cycles, from the middle of a low phase: at the start of a repeating source's period ngspice
* can find the time one rounding error short of a full period and miss the next breakpoint, and
* mid-low that breakpoint is a quarter period away. Every breakpoint cuts the next step to a
* tenth of the last one. Corners at 30, 50 and 70 % of each edge took 30 % of the channel's
* time points over its first 24 us (7,847 against 5,500), and a repeat in every cycle cost six
* more a cycle.
.subckt bench_clock clk start=125n period=250n level=1.2
vsource source 0 pwl(0 0
+ {period/4} 0 {period/4+0.5n} {level} {period*3/4} {level} {period*3/4+0.5n} 0
+ {period*5/4} 0 {period*5/4+0.5n} {level} {period*7/4} {level} {period*7/4+0.5n} 0
+ {period*9/4} 0 {period*9/4+0.5n} {level} {period*11/4} {level} {period*11/4+0.5n} 0
+ {period*13/4} 0 {period*13/4+0.5n} {level} {period*15/4} {level} {period*15/4+0.5n} 0
+ {period*4} 0) r=0 td={start-period/4}
rsource source clk 50
.ends
