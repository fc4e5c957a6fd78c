<!-- crafted model record of the datasheet tests -->

# Real-number model records at tt

## 1 Runs

Every figure below is from the model, made by `make model` from runs of commit abc1234. Its parameters are those of the `model` bench at tt.

## 2 Calibration procedure

The values of each step are given below.

| step | action | result |
|---|---|---|
| 1 | trim code nearest 1 V full scale | code 8, 0.9943 V |
| 2 | vramp0 set so that every cell at 1.0 V reads 127.5 on average | 0.44672 V |
| 3 | worst residual about the channel line | 0.636 LSB |

## 3 Transfer after calibration

Not used here.
