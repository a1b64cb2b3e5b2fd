# Planted fault: a schematic patch no longer reaches the whole circuit

## Failure
Once signoff/veepath.toml listed vp_path with its layout, the planted fault sw_middle_on_ci (the
T-switch middles' gates on CI in place of TM, in netlist/vp_sw.spice) failed signoff's faults
check: the patched copy's hold bench stopped with "no such vector as v(xdut.xpa.out_p)", and
vref_in_hold read nothing (`bash .ci/run` on a clean clone, 3 904 s, the only failed check).

## Cause
The whole-circuit benches simulate the drawn path's extraction. A patch to vp_sw's schematic
leaves the layout as it was, so the copy's extraction no longer matches its schematic; signoff
then treats it as a layout fault, under which only nets labelled in the top cell can be probed,
and the hold bench probes OUT_P and CHT_P inside the paths.

## Fix
The patch carries the same slip into layout/vp_path.py (the two middle devices' gates on the CI
track), and the [[fault]] entry rebuilds the layout (build = "make layout"). The copy's
extraction then matches its schematic, TM connects to no device, and the hold bench reads
vref_hold_mv = 7.55 mV at tt against the row's 0.5 mV (`signoff sim signoff/veepath.toml hold`
in a patched copy); the clean project reads 0.045 mV there.
