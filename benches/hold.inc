* Outputs held by one source, in place of the diode loads of harness.inc
* The 0 V probes stay in place. The diode loads are bypassed with a 0.1 Ohm
* path to the hold source, which takes nearly all of the output current.
rhold0 load0 hold 0.1
rhold1 load1 hold 0.1
rhold2 load2 hold 0.1
rhold3 load3 hold 0.1
rhold4 load4 hold 0.1
rhold5 load5 hold 0.1
rhold6 load6 hold 0.1
rhold7 load7 hold 0.1
