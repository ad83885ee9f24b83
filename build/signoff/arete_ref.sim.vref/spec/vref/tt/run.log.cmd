cd /work/main/build/signoff/arete_ref.sim.vref/spec/vref/tt && stdbuf -oL ngspice -b /work/main/build/signoff/arete_ref.sim.vref/spec/vref/tt/run.sp
