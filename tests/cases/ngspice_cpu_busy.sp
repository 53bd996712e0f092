ngspice_cpu.py under a busy ngspice run
r1 a 0 1k
c1 a 0 1n
v1 a 0 pulse(0 1 0 1n 1n 1u 2u)
.control
tran 1n 1m
shell python3 ../../benches/ngspice_cpu.py
.endc
.end
