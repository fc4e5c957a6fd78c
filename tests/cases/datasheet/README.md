# crafted README of the datasheet tests

## 1 Block diagram

```
 en ──► logic ──► codes
 vin ─► cells ─► comparators ◄── ramp
```

Text after the diagram.

## 2 Results

Not used here.
