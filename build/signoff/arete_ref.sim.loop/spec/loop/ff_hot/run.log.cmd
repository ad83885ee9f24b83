cd /work/main/build/signoff/arete_ref.sim.loop/spec/loop/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/arete_ref.sim.loop/spec/loop/ff_hot/run.sp
