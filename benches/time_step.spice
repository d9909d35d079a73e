* Time step limit of the oscillator benches

* Trapezoidal integration at a step h reads an oscillator's frequency low by
* about (2 pi f h)^2 / 12, 0.33 % at 35 ps and 915 MHz. The step-halving run
* passes time_step=17.5p.
.param time_step=35p
.csparam max_step={time_step}
