cd /work/main/build/signoff/arete_ref.sim.idd/spec/idd/tt && stdbuf -oL ngspice -b /work/main/build/signoff/arete_ref.sim.idd/spec/idd/tt/run.sp
