# Digital dump limited to 93 signals

`eprvcd` with all 145 code, fired and eoc nodes stops with "currently limited to 93 arguments" and writes a header without `$enddefinitions`. The channel deck now writes one dump for eoc and the fired bits and one for each cell's code bits, and the reader refuses a dump with no `$enddefinitions` or a cut last line.
