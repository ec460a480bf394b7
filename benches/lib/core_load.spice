* Core load models

* Decoupling and load sink
* The sink falls off as tanh(V / 0.1 V), so it never fights switch leakage near 0 V.
.subckt core_load VCORE VSS ILOAD
cdecouple VCORE VSS 2n
bsink VCORE VSS i = v(ILOAD) * tanh(v(VCORE, VSS) / 0.1)
.ends core_load

* Latching parasitic SCR
* STATE is 0 (off) or 1 (latched). A trigger above 0.5 V latches it with a 10 ns turn-on, a bistable
* term holds either level, and VCORE below 1.0 V releases it. It conducts (V - 1.0 V) / 0.25 ohm.
.subckt core_scr VCORE VSS TRIGGER
cstate STATE 0 1p
bstate 0 STATE i = 1e-4 * ( (v(TRIGGER) > 0.5) * (1 - v(STATE))
+ + 4 * v(STATE) * (1 - v(STATE)) * (v(STATE) - 0.5)
+ - 0.5 * (1 - tanh((v(VCORE, VSS) - 1.0) / 2m)) * v(STATE) )
rstate STATE 0 1e12
bscr VCORE VSS i = v(STATE) * 4 * 0.005 * ln(1 + exp((v(VCORE, VSS) - 1.0) / 0.005))
.ends core_scr
