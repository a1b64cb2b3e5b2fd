# Design failures met

One note a failure, with its cause and fix (or, where there is none yet, what was looked at). The
figures come from the schematic (transistor netlists), from the bench each note names, run by
`signoff sim`, except in the layout notes (layout-*.md), whose path figures come from the extracted
drawn path in `signoff run signoff/vp_path.toml`, and in divider-large-step.md,
path-a-grows-gate-delay-clkgen.md, vin-coupling-drawn-path.md and fault-on-drawn-path.md, whose
whole-circuit figures have both paths extracted (vin-coupling-drawn-path.md also has runs with the
schematic path, so named). None is from the model.
