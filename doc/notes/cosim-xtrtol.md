# Co-simulated sequencer: trtol stays at 1 under a bare `set xtrtol`

## Failure
The co-simulated sequencer (benches/vp_seq_cosim.spice) puts XSPICE devices in the deck: two
bridges and one d_cosim instance. With any of them ngspice cuts trtol to 1 at the start of a
transient and prints "Reducing trtol to 1 for xspice 'A' devices". In a short deck of the
co-simulated sequencer alone, with trtol = 7 in the options, a bare `set xtrtol` in .control did
not stop it: the message still came, and the run took exactly the time points of a run at trtol 1.

## Cause
ngspice reads xtrtol as a number. A variable set with no value is a flag and counts as not set, so
the cut to 1 still happens. With a number, every trtol above 1 is replaced by that number: the
options' own trtol is not kept. A trtol of 1 is left alone either way.

## Fix
Every co-simulated deck gives xtrtol the value it wants after its switch to looser options, here
ngspice's default (`set xtrtol=7`). A deck that switches to another trtol sets xtrtol to that value,
and reads the printed message after each start and resume ("Override trtol to 7 ...").

## What was run
The co-simulated sequencer alone (CLK at 200 kHz, PD falling at 10 us, tt, ngspice 45, 45 us):

| .control | option trtol | message | accepted points | READY |
|---|---|---|---|---|
| `set xtrtol` | 1 | none | 1 185 | 37.507 us |
| `set xtrtol` | 7 | Reducing trtol to 1 | 1 185 | 37.507 us |
| `set xtrtol=7` | 1 | none | 1 185 | 37.507 us |
| `set xtrtol=7` | 7 | Override trtol to 7 | 1 112 | 37.507 us |
| `set xtrtol=1` | 7 | Override trtol to 1 | 1 185 | 37.507 us |
| `set xtrtol`, trtol 1 to 20 us, then `option trtol=7` and `resume` | 1, then 7 | Reducing trtol to 1, at the resume | 1 185 | 37.507 us |
| `set xtrtol=7`, the same switch | 1, then 7 | Override trtol to 7, at the resume | 1 145 | 37.507 us |
