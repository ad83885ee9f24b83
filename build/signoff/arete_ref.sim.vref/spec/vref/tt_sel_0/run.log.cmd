cd /work/main/build/signoff/arete_ref.sim.vref/spec/vref/tt_sel_0 && stdbuf -oL ngspice -b /work/main/build/signoff/arete_ref.sim.vref/spec/vref/tt_sel_0/run.sp
