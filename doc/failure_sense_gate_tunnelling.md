# Sense-amplifier inputs: gate tunnelling in sleep

## Failure

In sleep the bitlines are held at VDD by the precharge devices, and each sense amplifier's input pair has its gates on BL and BLB while its sources and drains sit on a collapsed VDDP. The lv NMOS gate current with the gate at VDD over a grounded channel is 4.4 nA/um2 at ff, 1.32 V and 70 C (0.52 nA/um2 at tt). The sense-offset target asks for an input device of at least 1 um2, so 32 input devices can draw up to 141 nA at ff. That alone is more than the 120 nA retention limit, against a budget line of 5 nA for these gates and the other bitline paths together.

The figure is an upper bound. In the real sense amplifier the gate current charges the floating internal nodes, which lowers the voltage across the oxide until the tunnelling balances the leakage of the tail and reset devices. At a gate-to-channel voltage of 0.9 V the current is still 0.53 nA/um2 at ff, so the bound can only be replaced by a simulation of the drawn sense amplifier in sleep.

## Fixes that the measurements support

| Option | Gate current at ff, 32 devices of 1 um2 |
|---|---:|
| lv NMOS input pair, gate at VDD over 0 | 141 nA |
| lv PMOS input pair, well on the collapsed VDDP | 0.35 nA (11 pA/um2) |
| sg13_hv NMOS input pair | 0 in the kit's model |
| lv NMOS pair behind PMOS isolation devices that are off in sleep | set by the isolation devices' leakage |

Figures from `make -C sim/leakage sweep` and `make -C sim/leakage settle`.

A PMOS input pair does not work here, because with the bitlines precharged to VDD its gates would have no drive while the macro is active. The sg13_hv pair is left for later, since the first macro is built from sg13_lv devices alone.

## Fix

The lv NMOS input pair stays, for its offset, and each input now sits behind an lv PMOS isolation device (0.6/0.3 um, gate on ISO, well on VDD) inside dubhe_sense_amp. While the macro is active ISO is low and the PMOS passes the bitline to the gate with a time constant of about 0.15 ns. In sleep ISO is high, the PMOS is off, and the floating input gate discharges through its own tunnelling until that current equals the PMOS's off current of about 0.2 nA at ff. The sense amplifier's ports become BL BLB SAE ISO Q VDD VDDP VSS, since the isolation devices need ISO and their wells need the always-on VDD. The retention bench measures the result on the whole macro.

The floating input later stopped ngspice at ISO edges (failure note Non-convergence when ISO falls), so a minimum NMOS with its gate on ISO now holds each isolated input at 0. The isolation device's off current then flows to VSS through that NMOS instead of charging the gate, and the input pair sees no voltage across its oxide in sleep.
