# Design failures

Each note gives what failed, its cause and the fix.

## Sequencer ran 10% fast in d_cosim

The first valid code came at 18.41 us instead of 20.29 us. The input
adc_bridge had in_low below in_high, so a clk edge passed through an unknown
level, and Icarus saw two rising edges whenever that level landed on its own
time step. We set in_low equal to in_high (vdd/2).

## 36-bit output port hung ngspice

The d_cosim shim for Icarus holds 32 bits a port, and a 36-bit output made
ngspice hang until the time-out. The wrapper now splits the outputs into
`out_high[35:32]` and `out[31:0]`, declared in that order, so the instance
lists its nodes as one 36-bit vector would.

## Speed lost after reset

A first draft of the sequencer loaded the speed register only on a change,
so `slow` stayed low after reset with `speed` high. Speed is now taken at the
end of c = 0 of every phase 0.

## Standard transmission gates near vcm

At ss_cold (1.62 V, -40 C) a 10 um LVT nfet alone is 15.9 kohm at 0.9 V, and
a regular-threshold gate of the same size is 115 kohm. The resets and the
sampler use a 30 um LVT pfet beside a 10 um LVT nfet, which measures
792 ohm in the switch bench at ss_cold.
