.. ============================================================================
.. design_notes.rst    Design failures met, with cause and fix
.. ============================================================================

Design notes
============

Each failure met while the converter was designed is kept here with its cause
and its fix, in the order in which it was found.

1. Logic and co-simulation
--------------------------

1.1 Wide logic output hangs ngspice
   The first d_cosim wrapper had one 48-bit output vector. ngspice never
   returned from its first time step. The Icarus shim of d_cosim passes one
   32-bit word per port and loops on a wider port without an error. The
   wrapper now splits the output into ``dout_high[47:32]`` and
   ``dout_low[31:0]``; the node list of the XSPICE instance is unchanged,
   because d_cosim lays it across the ports in declaration order.

1.2 Missing logic image hangs ngspice
   When the compiled logic (``build/saflo_sar.vvp``) is absent, ngspice
   reports that it cannot open the file and then waits forever. The
   staircase bench checks that the file exists before it starts ngspice,
   and the co-simulation smoke test runs under a time-out.

1.3 Static initialisers in the logic bench
   A first draft of the self-checking logic bench set variables with
   initialisers inside ``always`` blocks, which run only once. Icarus with
   ``-Wall`` reported them and they were moved into the blocks' bodies.
