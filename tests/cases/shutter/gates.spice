* nokit gates : made-up gate, buffer and latch
* ============================================================================
* gates.spice : resistor stand-ins with the bench's port names
* ============================================================================

.subckt nokit_gate OUT EN CLK VDD VSS
R0 CLK OUT 1k
R1 EN VSS 1meg
.ends nokit_gate
.subckt nokit_buf Z A VDD VSS
R0 A Z 1k
.ends nokit_buf
.subckt nokit_latch HIT SHUT CK VDD VSS
R0 HIT CK 1k
R1 SHUT VSS 1meg
.ends nokit_latch
.subckt nokit_spare HIT SHUT CK TE VDD VSS
R0 HIT CK 1k
.ends nokit_spare
