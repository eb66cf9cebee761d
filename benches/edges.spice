* Timepoints at the clock edges, for every deck with live logic or the clock generator

* The kit's flops have almost no capacitance on their internal nodes. With a 1 ns largest step, a step that
* spans a clock edge can settle a latch in the wrong state, and ngspice's truncation-error test accepts it,
* so counters skip or repeat counts; junction areas on the cells' devices do not change that. This source
* holds no circuit: its breakpoints every 0.25 ns for 2.5 ns from the start of each edge of the harness
* clock (100 ns period, edges start at 0 and at duty x 100 ns) keep the steps there under about 0.1 ns,
* and leave the benches' 2 ns largest step elsewhere. Move them with the clock. The repeat starts at 25 ns, away from
* the edges, because ngspice skips breakpoints just after a repeat starts.
vedges edges 0 pwl(0n 0 0.25n 0 0.5n 0 0.75n 0 1n 0 1.25n 0 1.5n 0 1.75n 0 2n 0 2.25n 0 2.5n 0 25n 0
+ {duty*100n} 0 {duty*100n + 0.25n} 0 {duty*100n + 0.5n} 0 {duty*100n + 0.75n} 0 {duty*100n + 1n} 0
+ {duty*100n + 1.25n} 0 {duty*100n + 1.5n} 0 {duty*100n + 1.75n} 0 {duty*100n + 2n} 0 {duty*100n + 2.25n} 0
+ {duty*100n + 2.5n} 0 100n 0 100.25n 0 100.5n 0 100.75n 0 101n 0 101.25n 0 101.5n 0 101.75n 0 102n 0
+ 102.25n 0 102.5n 0 125n 0) r=25n
