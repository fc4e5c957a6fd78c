# Logic ports through d_cosim

The first wrapper of the logic had one 147-bit output. The d_cosim shim that `vlnggen` builds does not compile ports wider than 64 bits, and it reads each bit with `1 << i` on an `int`, so bits above 31 are wrong even where it compiles. It also lists every port MSB first.

The wrapper now packs the outputs into five 30-bit words and reverses each word, so the instance in `spice/corvid_ramp.spice` lists the pins in their natural order. A logic-only deck (`tests/cases/logic_dump/logic_dump.sp`) checks the order through known codes.
