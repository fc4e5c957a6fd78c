cd /work/main/build/signoff/corvid_ramp.sim.probe/spec/probe/tt && stdbuf -oL ngspice -b /work/main/build/signoff/corvid_ramp.sim.probe/spec/probe/tt/run.sp
