<!-- crafted crossings record of the datasheet tests -->

# Crossed corners

Every figure below is schematic, from `signoff sim crossings/crossings.toml` with the circuits, decks and benches of commit 3e1f03f (record written at 3e1f03f).

## trim (ramp_gen)

| corner | avdd (V) | temp (C) | untrimmed_error_pct | trim_code | rows missed |
|---|---|---|---|---|---|
| ss_wcs | 2.97 | -40 | -21.711 | 14 | none |
| ff_bcs | 3.63 | -40 | 34.250 | 0 | trim_spare_code |
| ff_bcs | 3.63 | 125 | 31.266 | 1 | none |

## comparator_delay (comparator)

| corner | avdd (V) | temp (C) | spread_ns | rows missed |
|---|---|---|---|---|
| ss_wcs | 2.97 | -40 | 0.02 | none |
