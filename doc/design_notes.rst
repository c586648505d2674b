Design notes
============

Each entry is a failure met while building titrim, with its cause and the fix.

Trim logic read the wrong cycle's decisions
-------------------------------------------

The first version of ``titrim_ctrl`` counted each decision one cycle late, so a window's count mixed the
last decision of the previous window into the first slot. The cause was a pipeline index that assumed the
cycle counter had already advanced when the sub-ADC bits were taken. An Icarus run with the whole-circuit
schedule (load held until 560 ns, 32-cycle window) showed the update one cycle off the expected edge. The
sub-ADC bits are now tagged with the current counter value and the detector decisions with the counter
value one edge older.

Thermometer lines garbled in co-simulation
------------------------------------------

With the 127 thermometer lines as one port, ngspice's ``d_cosim`` bridge to Icarus hung or returned wrong
bits. Single ports of up to 32 bits and multiples of 32 ran, while 33, 40, 48 and 127 bits hung, and ports
wider than 32 bits came back with only one word right. The co-simulation shell ``benches/titrim_ctrl_cosim.sv``
now hands the lines out as four 32-bit words, and the product RTL keeps its single 127-bit port.

Supply node renamed in long instance lines
------------------------------------------

In the first whole-circuit run every standard cell inside ``titrim`` sat at about 0.2 V with a full supply.
ngspice rewrote the node ``vdd`` into a new floating node ``{vdd}`` because the configuration defines a
``.param vdd`` and the instance line of the stage (and of each trim array) carries more than about 100 nodes.
Short instance lines are not affected. ``titrim`` therefore names its supply port ``avdd``, and the
whole-circuit fixture names its supply and reference nodes ``supply``, ``ref_p``, ``ref_n`` and ``common``.
