# ngspice: the bare `option` listing does not show the deck's options

## Failure
The clkgen bench printed the options in force with a bare `option` command in .control. Under the
configuration's options it listed `Integration Method = TRAPEZOIDAL`, reltol 0.001, trtol 7,
chgtol 1e-14: ngspice's defaults, not the `.option` card that signoff writes into the deck.

## Cause
The listing shows the option set of ngspice's front end. The `.option` card acts on the circuit
without entering that set, and a later `option` command in .control enters it and acts on the
next `tran` as well. Measured on a three-inverter deck (2 us, 20 ns largest step):

| options | time points |
|---|---|
| none | 582 |
| `.option method=gear` | 668 |
| `.option` gear and the configuration's tolerances | 3 797 |
| the same card, then `option reltol=1e-3 trtol=7 vntol=1e-6 chgtol=1e-14` before `tran` | 668 |

So the option command reaches the transient, and gear stays in force from the card although the
listing still reads TRAPEZOIDAL.

## Fix
The decks print the option variables they set after each `option` command (echo of $reltol,
$trtol, $vntol, $chgtol), not the listing, and whether a setting took effect is judged by the
run's time points (Accepted timepoints in the log): the tolerance study fails where both arms took
the same number.
