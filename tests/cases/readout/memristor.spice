* Linear stand-in cell: G = g_erased exp(-VC / 0.1 V) from PLUS to MINUS. VC leaks to VSS through 1 GOhm, so it
* moves unless the bench holds it, and nothing couples the PLUS-MINUS signal into it.
.subckt memristor plus minus decay vnw vss
bcell plus minus i = v(plus, minus) * 1e-6 * exp(-v(vc, vss) / 0.1)
rleak vc vss 1g
.ends
