# Conversion bench printed nothing

A change to `python/corvid_ramp/conversion.py` cut off its `if __name__ == "__main__"` block, so the module imported, ran nothing and exited 0 with no figure. signoff refused the result at fast_hot, because the command never read `$SIGNOFF_NETLIST`. The block was restored, and the same signoff check stands guard against a command that simulates nothing.

Seen in the `signoff run` of 2026-12-20 at 17:42 and in `signoff sim signoff/corvid_ramp.toml conversion --corner fast_hot`.
