# Logic in d_cosim

## Outputs past bit 31 read the wrong bits

The first converter run showed track low during reset and comp_clk high while
the logic was held. The wrapper's output vector is 34 bits wide, and vlnggen's
shim reads each bit as `name & (1 << i)` on an int, so bits 32 and 33 (track
and lsb_rst) came back as bits 0 and 1. The build now compiles a copy of the
shim with `1ULL << i` (build/cosim/shim, made by the Makefile from ngspice's own
source tree), which vlnggen finds first on its source path. The mapping was then
checked by eye on a short deck: track, lsb_rst, comp_clk and every ctl bit moved
as the RTL says.

## Library named ".so"

vlnggen names the library after the first argument that ends in ".v", so
`sar_cosim.sv` gave a file called `.so`. The Makefile links
`build/cosim/sar_cosim.v` to the source and passes that name.
