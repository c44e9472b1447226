bias start-up: the constant-gm reference and the filter tails it feeds, at one mismatch seed
.include corner.inc
.include bias_seed.inc
* level 1 holds the supply and starts the reference from its zero-current state, which .ic sets on
* the operating point. level 0 ramps the supply from zero over ramp.
.param level=1
.param ramp=1n
.param stop=60n
.param step=0.2n

* rails
vdd vdd 0 pwl(0 {level*vdd} {ramp} {vdd})
vvref vref_src 0 0.35
rvref vref_src vref 1k
ecm cm 0 vdd 0 {210/294}

.options method=gear
.tran {step} {stop} 0 {step}
.end
