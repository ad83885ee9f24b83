cd /work/main/build/signoff/arete_ref.sim.psrr/spec/psrr/ff_hot_sel_1 && stdbuf -oL ngspice -b /work/main/build/signoff/arete_ref.sim.psrr/spec/psrr/ff_hot_sel_1/run.sp
