cd /work/main/build/signoff/arete_ref.sim.loop/spec/loop/tt && stdbuf -oL ngspice -b /work/main/build/signoff/arete_ref.sim.loop/spec/loop/tt/run.sp
