# The calibration oscillator latched at ff_hot

## What failed

The first whole calibrations (`signoff sim benches/lock.toml lock --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4` on fb15273) locked at tt, ss_cold and ss_hot, and at ff_hot never counted a window: done stayed low to the 30 us limit and the bench stopped on the missing count line. A 2.5 us copy of the ff_hot deck with A1, the comparator's decision node, calm, kick and osc written out showed the comparator going high as soon as calm rose at 0.54 us, the kick (then 4 clk cycles, 83 ns, from 0.59 us) pushing A1 the same way, and from 0.8 us on a standstill: A1's differential voltage at +0.12 mV, osc high, the relay's current held on one side.

## Cause

The relay is a positive feedback from A1's voltage to a current into A1. The biquad's loop holds A1 near zero at DC, but only as far as int1's finite DC gain allows, so a steady relay current leaves a small steady voltage on A1 of its own sign. When the oscillation does not build up before the nodes settle, that voltage keeps the comparator where it is and the relay keeps driving: a second, static state beside the oscillation. The long kick settles the nodes in that state. The oscillation bench, with a 20 ns kick, had started at every corner and code.

Runs of the oscillation deck at ff_hot (copies of the osc bench's deck with the kick changed, not committed), 1 us each:

| Code | Kick | Rising zero crossings of A1 after 0.2 us | A1 differential after 0.5 us |
|---|---|---|---|
| 8 | 20 ns | 22 | -24.2 to +24.4 mV, oscillating |
| 8 | 83 ns | 4 | +0.121 to +0.125 mV, latched |
| 7 | 83 ns | 1 | +0.115 to +0.117 mV, latched |

## Fix

hq_cal now kicks for one clk cycle (KICK_UNTIL = KICK_FROM + 1 in `logic/hq_cal.sv`): 21 ns at 48 MHz, as the oscillation bench's 20 ns, and 31 ns at 32 MHz. `make record-lock` on ab9cb24 is the run of the whole loop with it (`doc/records/lock.md`).

The static state is still there; a shorter kick only keeps the start away from it. Nothing yet leaves it once it is entered: the logic sees no divided edge within 255 clk cycles and ends the calibration with done low, as a dead oscillator. Two mends are open: a relay that cannot hold a DC current (its current turned off after a half period of the slowest oscillation without a comparator edge), or a kick that the logic repeats when a window sees no edge.
