cd /work/main/build/signoff/arete_ref.sim.ramp/spec/ramp/tt_sel_1 && stdbuf -oL ngspice -b /work/main/build/signoff/arete_ref.sim.ramp/spec/ramp/tt_sel_1/run.sp
