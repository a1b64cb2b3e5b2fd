# Design failures met

One note a failure, with its cause and fix (or, where there is none yet, what was looked at). Every
figure in these notes comes from the schematic (transistor netlists; no layout is drawn yet),
from the bench each note names, run by `signoff sim`; none is from the model or an extraction.
