# Case

## Pins of `duiren_bandpass`

| Pin | Direction | Description |
| --- | --- | --- |
| in | input | Filter input |

Drive `in` at V(vcm).

## Next
