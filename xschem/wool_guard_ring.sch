v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wool_guard_ring: a closed p+ substrate tap ring (default instance: around a 20 x 20 um box).
It holds no device: the one net is the ring, tied to the substrate.} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 0 0 0 {name=p1 lab=ring}
