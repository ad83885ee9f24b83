cd /work/main/build/signoff/arete_ref.sim.vref/spec/vref/ff_hot_sel_1.0 && stdbuf -oL ngspice -b /work/main/build/signoff/arete_ref.sim.vref/spec/vref/ff_hot_sel_1.0/run.sp
