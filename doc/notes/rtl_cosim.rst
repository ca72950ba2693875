Logic co-simulation through d_cosim
===================================

The Icarus shim of d_cosim passes at most 32 bits a port, because it keeps each
port's value in one 32-bit word. A single 83-bit output vector lost every bit
above the lowest word. The wrapper bosc_ctrl_cosim therefore has one input
vector and four output vectors (control, counts, lo records, hi records) of at
most 24 bits each. The shim maps the first node of an instance to the leftmost
bit of the first port, so the vectors are declared ascending.

With a 1 ps precision the shim printed "time reversal" errors when ngspice
rejected a time step after the Verilog side had advanced by a few ps. The RTL
uses a 100 ps precision, which the shim tolerates as one tick.

Four output vectors are kept. The one-input, one-output rule for d_cosim guards
against Verilator's generated shim, which reorders ports. The Icarus shim keeps
the declared port order, so four output ports of at most 24 bits each map onto
the bench's nodes exactly as declared. The system bench reads every count and
record through them and gets the expected calibration at every corner, which a
swapped or shifted port would break.
