# baton_ctrl design notes

## 1. Design

The control logic holds the register block, the sequencer, the band search, the lock
detector and the integral path with its fine encoder, all in the reference domain apart from
the divided-edge counter. rtl/README.md is its datasheet. The notes below keep the failures met
while it was built, each with its cause and fix.

## 2. Failures

**Ratio writes lost after reset.** In the first logic bench run the cold starts at N = 8 and
N = 12 locked at 800 MHz. The bench wrote DIVIDE on the second reference edge after rst fell,
while the register port was still held by the reset synchroniser, so the write was dropped
and N stayed at its reset value of 16. The bench now writes from the third edge, and the
datasheet gives the port's first edge. The wrapper's preset writer uses the same synchroniser
and writes one cycle later still.

**Reset level at time zero.** The first reset test counted 170 unknown output bits before the
first clock edge. A reset that is already high at time zero gives Icarus no posedge event, so
the asynchronous reset branch never ran until the first clock edge. In silicon the flops are
held by the level. The reset test now raises rst from unknown just after time zero, as a
power-up ramp would, and every output is then known before any clock edge.

**Icarus 13.0 limits.** A packed-array parameter is not supported, so GEAR_LENGTH is a plain
30-bit vector of three 10-bit fields. An enum assigned from a conditional expression needs an
explicit cast, so the sequencer uses if and else there. In the logic bench, automatic tasks that
pass formatted strings corrupted their arguments, and a case statement on a string failed at
run time, so the bench uses static tasks and an if chain.

**Slip to the fine rail at N = 8.** In a sweep of the cold start over the model's frequency
scale (0.970 to 1.030 in steps of 0.005, N = 8, 12 and 16, built-in typical tables) one case in
39 never locked (N = 8, fscale 0.990), and the end-code case at N = 8 with code 0 0.5% fast
never locked either. The divider's first edge comes 4 DCO cycles after its release (R11), which
is half a reference period at N = 8, so gear 0 started at the edge of the detector's range.
The loop slipped, and because the divided clock at N = 8 is high for only 2 of 8 DCO cycles,
the detector read "late" three times in four while slipping, so the integral ran to code 1023
and stayed there (the mechanism of DR4). The divider is now released on the falling reference
edge, half a cycle after the rising edge that ends the restart, which starts acquisition
between -4.5 ns (N = 16) and +0.5 ns (N = 8) from zero phase. The same sweep then locks in 39
of 39 cases, and both end-code cases lock. The release is a half-cycle path, which the flow's
constraints must carry.

**Slow lock from a manual restart.** The manual-mode case locks about 2700 cycles after the
divider's release, while the cold starts declare lock a few cycles into the lock gear. A manual
restart starts the loop directly in the held lock gear at about 4.5 ns from zero phase at
N = 16, and the lock gear corrects about 2.5 ps a cycle, so the fine code swings by about 30 LSB
for 2000 cycles before it settles (model, built-in typical tables, manual_presets case). This
is not changed in the logic. A manual start that must lock quickly can preset gear 2 through
GAINS, and the transistor loop bench shifts its reference so that its run starts at 200 ps.

**Behavioural divider at half a period.** After the release moved to the falling edge, a 7 µs
behavioural loop deck (bench/baton_loop.py loop_deck with the dco, divider, bbpd and outbuf
stand-ins, typical, manual presets band 185 and fine 496) started at -9.6 ns, slipped, flagged
loss of lock and never locked, where the same deck had locked at 6.47 µs with the release on
the rising edge. The behavioural divider gives its first edge about 0.5 ns after its release,
without the 4 DCO cycles of the transistor divider, so the falling-edge release puts it half a
period out. The logic was not changed for the stand-in. With the reference shifted after the
release so that the run starts at 200 ps, as the loop bench does from its probe, the deck
locked at 4.56 µs and held to 7 µs with no loss of lock.
