# Operating point of duiren_inductor

This report gives the region and headroom of every device of duiren_inductor at tuning code 4, with 2 uA into `iref`, at each corner. The figures are the simulator's own VGS, VTH, VDS and VDS,sat in volts, from the testbench operating_point on the schematic netlist. You can repeat a corner with the command above its table. `make op-report` writes this file, so do not edit it.

The headroom is |VDS| - |VDS,sat|. A transistor is in saturation when VGS >= VTH and the headroom is not negative. The MOS capacitor C1 is in inversion when VGS >= VTH. The voltages of the p-channel devices are given with their sign turned, as the simulator prints them.

## Corner tt

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner tt --out build/op_report/tt`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.106 | 0.802 | 2.532 | 0.258 | 2.274 | saturation |
| M2 | nfet_g5v0d10v5 | 1.427 | 1.173 | 2.194 | 0.253 | 1.940 | saturation |
| MR | nfet_g5v0d10v5 | 1.113 | 0.802 | 1.113 | 0.263 | 0.850 | saturation |
| C1 | nfet_g5v0d10v5 | 2.533 | 0.793 | 0.000 | 1.342 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.075 | 0.799 | 1.075 | 0.238 | 0.837 | saturation |
| MN | nfet_g5v0d10v5 | 1.075 | 0.799 | 2.047 | 0.238 | 1.808 | saturation |
| MB2 | nfet_g5v0d10v5 | 1.075 | 0.799 | 1.106 | 0.238 | 0.868 | saturation |
| MP | pfet_g5v0d10v5 | 1.253 | 1.015 | 1.253 | 0.213 | 1.040 | saturation |
| MB1 | pfet_g5v0d10v5 | 1.253 | 1.015 | 0.767 | 0.213 | 0.554 | saturation |
| MBR | pfet_g5v0d10v5 | 1.253 | 1.015 | 2.187 | 0.213 | 1.974 | saturation |

## Corner tt_cold

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner tt_cold --out build/op_report/tt_cold`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.137 | 0.889 | 2.605 | 0.209 | 2.397 | saturation |
| M2 | nfet_g5v0d10v5 | 1.469 | 1.263 | 2.163 | 0.204 | 1.959 | saturation |
| MR | nfet_g5v0d10v5 | 1.144 | 0.889 | 1.143 | 0.213 | 0.930 | saturation |
| C1 | nfet_g5v0d10v5 | 2.606 | 0.882 | 0.000 | 1.317 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.114 | 0.888 | 1.113 | 0.193 | 0.920 | saturation |
| MN | nfet_g5v0d10v5 | 1.114 | 0.888 | 1.960 | 0.193 | 1.767 | saturation |
| MB2 | nfet_g5v0d10v5 | 1.114 | 0.888 | 1.137 | 0.193 | 0.944 | saturation |
| MP | pfet_g5v0d10v5 | 1.339 | 1.143 | 1.339 | 0.180 | 1.160 | saturation |
| MB1 | pfet_g5v0d10v5 | 1.339 | 1.143 | 0.694 | 0.180 | 0.514 | saturation |
| MBR | pfet_g5v0d10v5 | 1.339 | 1.143 | 2.156 | 0.180 | 1.977 | saturation |

## Corner tt_hot

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner tt_hot --out build/op_report/tt_hot`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.057 | 0.676 | 2.419 | 0.327 | 2.092 | saturation |
| M2 | nfet_g5v0d10v5 | 1.362 | 1.040 | 2.242 | 0.323 | 1.919 | saturation |
| MR | nfet_g5v0d10v5 | 1.065 | 0.676 | 1.065 | 0.333 | 0.732 | saturation |
| C1 | nfet_g5v0d10v5 | 2.420 | 0.663 | 0.000 | 1.364 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.016 | 0.668 | 1.016 | 0.302 | 0.714 | saturation |
| MN | nfet_g5v0d10v5 | 1.016 | 0.668 | 2.173 | 0.302 | 1.871 | saturation |
| MB2 | nfet_g5v0d10v5 | 1.016 | 0.668 | 1.057 | 0.302 | 0.756 | saturation |
| MP | pfet_g5v0d10v5 | 1.127 | 0.829 | 1.127 | 0.257 | 0.869 | saturation |
| MB1 | pfet_g5v0d10v5 | 1.127 | 0.829 | 0.880 | 0.257 | 0.623 | saturation |
| MBR | pfet_g5v0d10v5 | 1.127 | 0.829 | 2.235 | 0.257 | 1.978 | saturation |

## Corner ss_cold

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner ss_cold --out build/op_report/ss_cold`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.160 | 0.911 | 2.659 | 0.210 | 2.450 | saturation |
| M2 | nfet_g5v0d10v5 | 1.499 | 1.291 | 2.139 | 0.206 | 1.933 | saturation |
| MR | nfet_g5v0d10v5 | 1.167 | 0.911 | 1.167 | 0.214 | 0.952 | saturation |
| C1 | nfet_g5v0d10v5 | 2.660 | 0.900 | 0.000 | 1.346 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.136 | 0.908 | 1.136 | 0.194 | 0.942 | saturation |
| MN | nfet_g5v0d10v5 | 1.136 | 0.908 | 1.919 | 0.194 | 1.724 | saturation |
| MB2 | nfet_g5v0d10v5 | 1.136 | 0.907 | 1.160 | 0.195 | 0.965 | saturation |
| MP | pfet_g5v0d10v5 | 1.381 | 1.183 | 1.381 | 0.181 | 1.200 | saturation |
| MB1 | pfet_g5v0d10v5 | 1.381 | 1.183 | 0.640 | 0.181 | 0.459 | saturation |
| MBR | pfet_g5v0d10v5 | 1.381 | 1.183 | 2.133 | 0.181 | 1.952 | saturation |

## Corner ss_hot

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner ss_hot --out build/op_report/ss_hot`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.082 | 0.698 | 2.477 | 0.329 | 2.148 | saturation |
| M2 | nfet_g5v0d10v5 | 1.395 | 1.068 | 2.217 | 0.328 | 1.890 | saturation |
| MR | nfet_g5v0d10v5 | 1.090 | 0.698 | 1.090 | 0.335 | 0.755 | saturation |
| C1 | nfet_g5v0d10v5 | 2.478 | 0.681 | 0.000 | 1.396 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.040 | 0.689 | 1.040 | 0.304 | 0.736 | saturation |
| MN | nfet_g5v0d10v5 | 1.040 | 0.689 | 2.131 | 0.304 | 1.827 | saturation |
| MB2 | nfet_g5v0d10v5 | 1.040 | 0.688 | 1.082 | 0.305 | 0.778 | saturation |
| MP | pfet_g5v0d10v5 | 1.169 | 0.869 | 1.169 | 0.259 | 0.910 | saturation |
| MB1 | pfet_g5v0d10v5 | 1.169 | 0.870 | 0.822 | 0.259 | 0.563 | saturation |
| MBR | pfet_g5v0d10v5 | 1.169 | 0.870 | 2.210 | 0.259 | 1.951 | saturation |

## Corner ff_cold

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner ff_cold --out build/op_report/ff_cold`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.114 | 0.867 | 2.552 | 0.208 | 2.344 | saturation |
| M2 | nfet_g5v0d10v5 | 1.438 | 1.235 | 2.186 | 0.201 | 1.985 | saturation |
| MR | nfet_g5v0d10v5 | 1.120 | 0.867 | 1.120 | 0.212 | 0.907 | saturation |
| C1 | nfet_g5v0d10v5 | 2.552 | 0.864 | 0.000 | 1.289 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.091 | 0.867 | 1.091 | 0.192 | 0.899 | saturation |
| MN | nfet_g5v0d10v5 | 1.091 | 0.867 | 2.002 | 0.192 | 1.810 | saturation |
| MB2 | nfet_g5v0d10v5 | 1.091 | 0.868 | 1.114 | 0.191 | 0.923 | saturation |
| MP | pfet_g5v0d10v5 | 1.298 | 1.102 | 1.298 | 0.178 | 1.119 | saturation |
| MB1 | pfet_g5v0d10v5 | 1.298 | 1.102 | 0.748 | 0.178 | 0.569 | saturation |
| MBR | pfet_g5v0d10v5 | 1.298 | 1.102 | 2.180 | 0.178 | 2.001 | saturation |

## Corner ff_hot

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner ff_hot --out build/op_report/ff_hot`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.032 | 0.654 | 2.362 | 0.325 | 2.036 | saturation |
| M2 | nfet_g5v0d10v5 | 1.329 | 1.012 | 2.267 | 0.319 | 1.948 | saturation |
| MR | nfet_g5v0d10v5 | 1.039 | 0.654 | 1.039 | 0.331 | 0.709 | saturation |
| C1 | nfet_g5v0d10v5 | 2.362 | 0.645 | 0.000 | 1.332 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 0.992 | 0.648 | 0.992 | 0.300 | 0.692 | saturation |
| MN | nfet_g5v0d10v5 | 0.992 | 0.648 | 2.215 | 0.300 | 1.916 | saturation |
| MB2 | nfet_g5v0d10v5 | 0.992 | 0.649 | 1.032 | 0.299 | 0.734 | saturation |
| MP | pfet_g5v0d10v5 | 1.084 | 0.789 | 1.084 | 0.255 | 0.829 | saturation |
| MB1 | pfet_g5v0d10v5 | 1.084 | 0.789 | 0.938 | 0.256 | 0.682 | saturation |
| MBR | pfet_g5v0d10v5 | 1.084 | 0.789 | 2.260 | 0.256 | 2.005 | saturation |

## Corner sf_cold

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner sf_cold --out build/op_report/sf_cold`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.088 | 0.840 | 2.492 | 0.209 | 2.283 | saturation |
| M2 | nfet_g5v0d10v5 | 1.404 | 1.202 | 2.212 | 0.201 | 2.011 | saturation |
| MR | nfet_g5v0d10v5 | 1.094 | 0.840 | 1.094 | 0.213 | 0.881 | saturation |
| C1 | nfet_g5v0d10v5 | 2.492 | 0.841 | 0.000 | 1.260 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.067 | 0.841 | 1.067 | 0.193 | 0.874 | saturation |
| MN | nfet_g5v0d10v5 | 1.067 | 0.841 | 1.878 | 0.193 | 1.685 | saturation |
| MB2 | nfet_g5v0d10v5 | 1.067 | 0.844 | 1.088 | 0.191 | 0.897 | saturation |
| MP | pfet_g5v0d10v5 | 1.422 | 1.223 | 1.422 | 0.181 | 1.241 | saturation |
| MB1 | pfet_g5v0d10v5 | 1.422 | 1.223 | 0.808 | 0.181 | 0.626 | saturation |
| MBR | pfet_g5v0d10v5 | 1.422 | 1.223 | 2.206 | 0.181 | 2.025 | saturation |

## Corner sf_hot

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner sf_hot --out build/op_report/sf_hot`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.006 | 0.627 | 2.302 | 0.326 | 1.976 | saturation |
| M2 | nfet_g5v0d10v5 | 1.296 | 0.978 | 2.293 | 0.319 | 1.974 | saturation |
| MR | nfet_g5v0d10v5 | 1.013 | 0.627 | 1.013 | 0.331 | 0.682 | saturation |
| C1 | nfet_g5v0d10v5 | 2.302 | 0.622 | 0.000 | 1.303 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 0.968 | 0.622 | 0.968 | 0.301 | 0.667 | saturation |
| MN | nfet_g5v0d10v5 | 0.968 | 0.622 | 2.089 | 0.301 | 1.789 | saturation |
| MB2 | nfet_g5v0d10v5 | 0.968 | 0.625 | 1.006 | 0.298 | 0.708 | saturation |
| MP | pfet_g5v0d10v5 | 1.210 | 0.910 | 1.210 | 0.260 | 0.950 | saturation |
| MB1 | pfet_g5v0d10v5 | 1.210 | 0.910 | 0.997 | 0.260 | 0.738 | saturation |
| MBR | pfet_g5v0d10v5 | 1.210 | 0.910 | 2.286 | 0.260 | 2.027 | saturation |

## Corner fs_cold

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner fs_cold --out build/op_report/fs_cold`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.186 | 0.938 | 2.719 | 0.209 | 2.510 | saturation |
| M2 | nfet_g5v0d10v5 | 1.532 | 1.324 | 2.113 | 0.207 | 1.906 | saturation |
| MR | nfet_g5v0d10v5 | 1.193 | 0.938 | 1.193 | 0.214 | 0.979 | saturation |
| C1 | nfet_g5v0d10v5 | 2.719 | 0.923 | 0.000 | 1.375 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.160 | 0.934 | 1.160 | 0.193 | 0.967 | saturation |
| MN | nfet_g5v0d10v5 | 1.160 | 0.934 | 2.043 | 0.193 | 1.850 | saturation |
| MB2 | nfet_g5v0d10v5 | 1.160 | 0.931 | 1.186 | 0.195 | 0.991 | saturation |
| MP | pfet_g5v0d10v5 | 1.257 | 1.062 | 1.257 | 0.178 | 1.079 | saturation |
| MB1 | pfet_g5v0d10v5 | 1.257 | 1.062 | 0.581 | 0.178 | 0.403 | saturation |
| MBR | pfet_g5v0d10v5 | 1.257 | 1.062 | 2.106 | 0.178 | 1.928 | saturation |

## Corner fs_hot

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner fs_hot --out build/op_report/fs_hot`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.108 | 0.725 | 2.537 | 0.329 | 2.208 | saturation |
| M2 | nfet_g5v0d10v5 | 1.429 | 1.102 | 2.191 | 0.328 | 1.863 | saturation |
| MR | nfet_g5v0d10v5 | 1.116 | 0.725 | 1.116 | 0.334 | 0.782 | saturation |
| C1 | nfet_g5v0d10v5 | 2.537 | 0.703 | 0.000 | 1.425 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.064 | 0.715 | 1.064 | 0.303 | 0.761 | saturation |
| MN | nfet_g5v0d10v5 | 1.064 | 0.715 | 2.257 | 0.303 | 1.954 | saturation |
| MB2 | nfet_g5v0d10v5 | 1.064 | 0.712 | 1.108 | 0.305 | 0.803 | saturation |
| MP | pfet_g5v0d10v5 | 1.043 | 0.749 | 1.043 | 0.255 | 0.789 | saturation |
| MB1 | pfet_g5v0d10v5 | 1.043 | 0.749 | 0.763 | 0.255 | 0.508 | saturation |
| MBR | pfet_g5v0d10v5 | 1.043 | 0.749 | 2.184 | 0.255 | 1.929 | saturation |

## Headroom of the current sources

This table repeats the headroom of MB1 and MB2 from the corner tables, with the least value of each and its corner in the last row.

| Corner | MB1 | MB2 |
| --- | --- | --- |
| tt | 0.554 | 0.868 |
| tt_cold | 0.514 | 0.944 |
| tt_hot | 0.623 | 0.756 |
| ss_cold | 0.459 | 0.965 |
| ss_hot | 0.563 | 0.778 |
| ff_cold | 0.569 | 0.923 |
| ff_hot | 0.682 | 0.734 |
| sf_cold | 0.626 | 0.897 |
| sf_hot | 0.738 | 0.708 |
| fs_cold | 0.403 | 0.991 |
| fs_hot | 0.508 | 0.803 |
| Worst | 0.403 at fs_cold | 0.708 at sf_hot |

## Misses

Every transistor is in saturation and C1 is in inversion at every corner.
