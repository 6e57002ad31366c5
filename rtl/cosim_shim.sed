# Changes to ngspice's Verilator shim for d_cosim, applied by the Makefile.
#
# The shim reads bit i of a port as (1 << i) on an int, which is wrong past bit 31.
s/(1 << /(1ULL << /g
#
# d_cosim keeps the outputs it last sent in XSPICE event memory that it never
# initialises, and drops a new output value that equals what that memory holds.
# Depending on the memory's contents, which moved with the paths in a deck, a
# logic output's first change could be lost, and the DAC then sampled with a
# control bit that the logic had set. The first step of the shim therefore sends
# every output low, the value that d_cosim's initialisation gives the nodes, so
# that the memory agrees with them before the logic's own values follow.
/^static unsigned char previous_output\[outs + inouts\];$/a\
static int outputs_synced = 0;
/^    topp = (Vlng \*)pinfo->handle;$/i\
    if (!outputs_synced) {\
        Digital_t zero = {ZERO, STRONG};\
        outputs_synced = 1;\
        for (unsigned int n = 0; n < outs + inouts; ++n)\
            (*pinfo->out_fn)(pinfo, n, &zero);\
        return;\
    }
