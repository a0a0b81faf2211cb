# Operating point of duiren_inductor

This report gives the region and headroom of every device of duiren_inductor at tuning code 4, with 2 uA into `iref`, at each corner. The figures are the simulator's own VGS, VTH, VDS and VDS,sat in volts, from the testbench operating_point on the schematic netlist. The resistors have no operating point and are left out. You can repeat a corner with the command above its table. `make op-report` writes this file, so do not edit it.

The headroom is |VDS| - |VDS,sat|. A transistor is in saturation when VGS >= VTH and the headroom is not negative. A MOS capacitor (drain at its source) is in inversion when VGS >= VTH. A switch (gate at a supply or a code pin) is closed when VGS >= VTH, and it must be closed or open as code 4 sets it. Its VDS is the drop across it. A transistor whose source is the drain of an open switch is in an open leg, and may be off. The voltages of the p-channel devices are given with their sign turned, as the simulator prints them.

## Corner tt

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner tt --out build/op_report/tt`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.088 | 0.799 | 2.490 | 0.248 | 2.242 | saturation |
| M2 | nfet_g5v0d10v5 | 1.402 | 1.169 | 2.212 | 0.237 | 1.975 | saturation |
| MR | nfet_g5v0d10v5 | 1.094 | 0.799 | 1.094 | 0.252 | 0.842 | saturation |
| C1 | nfet_g5v0d10v5 | 2.490 | 0.793 | 0.000 | 1.308 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.075 | 0.799 | 1.075 | 0.238 | 0.837 | saturation |
| MN | nfet_g5v0d10v5 | 1.075 | 0.799 | 2.017 | 0.238 | 1.779 | saturation |
| MAF | pfet_g5v0d10v5 | 1.282 | 0.997 | 1.281 | 0.243 | 1.039 | saturation |
| SAF | pfet_g5v0d10v5 | 3.300 | 0.933 | 0.001 | 1.367 | not applicable | closed |
| MAC2 | pfet_g5v0d10v5 | 0.688 | 1.181 | 0.688 | 0.041 | 0.647 | open leg |
| SAC2 | pfet_g5v0d10v5 | -0.000 | 0.924 | 0.595 | 0.042 | not applicable | open |
| MPF | pfet_g5v0d10v5 | 1.237 | 0.997 | 1.237 | 0.208 | 1.029 | saturation |
| SPF | pfet_g5v0d10v5 | 3.300 | 0.933 | 0.001 | 1.367 | not applicable | closed |
| MPC0 | pfet_g5v0d10v5 | 1.237 | 0.997 | 1.237 | 0.208 | 1.029 | saturation |
| SPC0 | pfet_g5v0d10v5 | 3.300 | 0.933 | 0.001 | 1.367 | not applicable | closed |
| MPC1 | pfet_g5v0d10v5 | 1.237 | 0.997 | 1.237 | 0.208 | 1.029 | saturation |
| SPC1 | pfet_g5v0d10v5 | 3.300 | 0.933 | 0.001 | 1.367 | not applicable | closed |
| MAO | pfet_g5v0d10v5 | 1.283 | 0.997 | 2.220 | 0.244 | 1.975 | saturation |
| MDB | nfet_g5v0d10v5 | 1.080 | 0.799 | 1.080 | 0.242 | 0.838 | saturation |
| MNB | nfet_g5v0d10v5 | 1.080 | 0.799 | 2.062 | 0.242 | 1.820 | saturation |
| CP | nfet_g5v0d10v5 | 2.062 | 0.793 | 0.000 | 0.973 | not applicable | inversion |
| MB1 | pfet_g5v0d10v5 | 1.238 | 1.015 | 0.810 | 0.201 | 0.609 | saturation |
| MBR | pfet_g5v0d10v5 | 1.238 | 1.015 | 2.206 | 0.201 | 2.005 | saturation |
| MQ | pfet_g5v0d10v5 | 1.238 | 1.015 | 2.240 | 0.201 | 2.039 | saturation |
| MD2 | nfet_g5v0d10v5 | 1.060 | 0.799 | 1.060 | 0.228 | 0.832 | saturation |
| CN | pfet_g5v0d10v5 | 2.240 | 1.015 | 0.000 | 1.007 | not applicable | inversion |
| MB2 | nfet_g5v0d10v5 | 1.060 | 0.799 | 1.088 | 0.228 | 0.860 | saturation |

## Corner tt_cold

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner tt_cold --out build/op_report/tt_cold`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.119 | 0.888 | 2.566 | 0.197 | 2.369 | saturation |
| M2 | nfet_g5v0d10v5 | 1.447 | 1.262 | 2.181 | 0.187 | 1.993 | saturation |
| MR | nfet_g5v0d10v5 | 1.125 | 0.888 | 1.125 | 0.201 | 0.924 | saturation |
| C1 | nfet_g5v0d10v5 | 2.566 | 0.882 | 0.000 | 1.286 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.114 | 0.888 | 1.113 | 0.193 | 0.920 | saturation |
| MN | nfet_g5v0d10v5 | 1.114 | 0.888 | 1.937 | 0.193 | 1.744 | saturation |
| MAF | pfet_g5v0d10v5 | 1.362 | 1.125 | 1.362 | 0.204 | 1.158 | saturation |
| SAF | pfet_g5v0d10v5 | 3.300 | 1.065 | 0.001 | 1.184 | not applicable | closed |
| MAC2 | pfet_g5v0d10v5 | 0.868 | 1.278 | 0.868 | 0.031 | 0.837 | open leg |
| SAC2 | pfet_g5v0d10v5 | -0.000 | 1.057 | 0.494 | 0.032 | not applicable | open |
| MPF | pfet_g5v0d10v5 | 1.322 | 1.125 | 1.322 | 0.174 | 1.148 | saturation |
| SPF | pfet_g5v0d10v5 | 3.300 | 1.065 | 0.001 | 1.184 | not applicable | closed |
| MPC0 | pfet_g5v0d10v5 | 1.322 | 1.125 | 1.322 | 0.174 | 1.148 | saturation |
| SPC0 | pfet_g5v0d10v5 | 3.300 | 1.065 | 0.001 | 1.184 | not applicable | closed |
| MPC1 | pfet_g5v0d10v5 | 1.322 | 1.125 | 1.322 | 0.174 | 1.148 | saturation |
| SPC1 | pfet_g5v0d10v5 | 3.300 | 1.065 | 0.001 | 1.184 | not applicable | closed |
| MAO | pfet_g5v0d10v5 | 1.363 | 1.124 | 2.182 | 0.205 | 1.977 | saturation |
| MDB | nfet_g5v0d10v5 | 1.118 | 0.888 | 1.118 | 0.196 | 0.922 | saturation |
| MNB | nfet_g5v0d10v5 | 1.118 | 0.888 | 1.977 | 0.196 | 1.781 | saturation |
| CP | nfet_g5v0d10v5 | 1.977 | 0.882 | 0.000 | 0.830 | not applicable | inversion |
| MB1 | pfet_g5v0d10v5 | 1.323 | 1.143 | 0.734 | 0.167 | 0.567 | saturation |
| MBR | pfet_g5v0d10v5 | 1.323 | 1.143 | 2.175 | 0.167 | 2.008 | saturation |
| MQ | pfet_g5v0d10v5 | 1.323 | 1.143 | 2.202 | 0.167 | 2.035 | saturation |
| MD2 | nfet_g5v0d10v5 | 1.098 | 0.888 | 1.098 | 0.182 | 0.916 | saturation |
| CN | pfet_g5v0d10v5 | 2.202 | 1.143 | -0.000 | 0.863 | not applicable | inversion |
| MB2 | nfet_g5v0d10v5 | 1.098 | 0.888 | 1.119 | 0.182 | 0.937 | saturation |

## Corner tt_hot

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner tt_hot --out build/op_report/tt_hot`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.040 | 0.668 | 2.375 | 0.319 | 2.056 | saturation |
| M2 | nfet_g5v0d10v5 | 1.335 | 1.032 | 2.260 | 0.307 | 1.953 | saturation |
| MR | nfet_g5v0d10v5 | 1.047 | 0.668 | 1.046 | 0.324 | 0.723 | saturation |
| C1 | nfet_g5v0d10v5 | 2.375 | 0.663 | 0.000 | 1.328 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.016 | 0.668 | 1.016 | 0.302 | 0.714 | saturation |
| MN | nfet_g5v0d10v5 | 1.016 | 0.668 | 2.135 | 0.302 | 1.833 | saturation |
| MAF | pfet_g5v0d10v5 | 1.163 | 0.811 | 1.163 | 0.294 | 0.870 | saturation |
| SAF | pfet_g5v0d10v5 | 3.300 | 0.741 | 0.001 | 1.599 | not applicable | closed |
| MAC2 | pfet_g5v0d10v5 | 0.543 | 1.006 | 0.543 | 0.054 | 0.489 | open leg |
| SAC2 | pfet_g5v0d10v5 | -0.000 | 0.731 | 0.622 | 0.055 | not applicable | open |
| MPF | pfet_g5v0d10v5 | 1.112 | 0.811 | 1.112 | 0.252 | 0.860 | saturation |
| SPF | pfet_g5v0d10v5 | 3.300 | 0.741 | 0.001 | 1.599 | not applicable | closed |
| MPC0 | pfet_g5v0d10v5 | 1.112 | 0.811 | 1.112 | 0.252 | 0.860 | saturation |
| SPC0 | pfet_g5v0d10v5 | 3.300 | 0.741 | 0.001 | 1.599 | not applicable | closed |
| MPC1 | pfet_g5v0d10v5 | 1.112 | 0.811 | 1.112 | 0.252 | 0.860 | saturation |
| SPC1 | pfet_g5v0d10v5 | 3.300 | 0.741 | 0.001 | 1.599 | not applicable | closed |
| MAO | pfet_g5v0d10v5 | 1.165 | 0.811 | 2.277 | 0.295 | 1.982 | saturation |
| MDB | nfet_g5v0d10v5 | 1.023 | 0.668 | 1.023 | 0.307 | 0.716 | saturation |
| MNB | nfet_g5v0d10v5 | 1.023 | 0.668 | 2.187 | 0.307 | 1.880 | saturation |
| CP | nfet_g5v0d10v5 | 2.187 | 0.663 | 0.000 | 1.180 | not applicable | inversion |
| MB1 | pfet_g5v0d10v5 | 1.113 | 0.829 | 0.925 | 0.246 | 0.679 | saturation |
| MBR | pfet_g5v0d10v5 | 1.113 | 0.829 | 2.253 | 0.246 | 2.007 | saturation |
| MQ | pfet_g5v0d10v5 | 1.113 | 0.829 | 2.298 | 0.246 | 2.052 | saturation |
| MD2 | nfet_g5v0d10v5 | 1.002 | 0.668 | 1.002 | 0.292 | 0.710 | saturation |
| CN | pfet_g5v0d10v5 | 2.298 | 0.829 | 0.000 | 1.216 | not applicable | inversion |
| MB2 | nfet_g5v0d10v5 | 1.002 | 0.668 | 1.040 | 0.292 | 0.748 | saturation |

## Corner ss_cold

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner ss_cold --out build/op_report/ss_cold`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.142 | 0.907 | 2.618 | 0.199 | 2.419 | saturation |
| M2 | nfet_g5v0d10v5 | 1.476 | 1.287 | 2.158 | 0.191 | 1.967 | saturation |
| MR | nfet_g5v0d10v5 | 1.148 | 0.907 | 1.148 | 0.204 | 0.944 | saturation |
| C1 | nfet_g5v0d10v5 | 2.618 | 0.900 | 0.000 | 1.313 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.136 | 0.908 | 1.136 | 0.194 | 0.942 | saturation |
| MN | nfet_g5v0d10v5 | 1.136 | 0.908 | 1.894 | 0.194 | 1.700 | saturation |
| MAF | pfet_g5v0d10v5 | 1.405 | 1.164 | 1.404 | 0.206 | 1.198 | saturation |
| SAF | pfet_g5v0d10v5 | 3.300 | 1.114 | 0.001 | 1.167 | not applicable | closed |
| MAC2 | pfet_g5v0d10v5 | 0.909 | 1.318 | 0.909 | 0.031 | 0.878 | open leg |
| SAC2 | pfet_g5v0d10v5 | 0.000 | 1.107 | 0.496 | 0.032 | not applicable | open |
| MPF | pfet_g5v0d10v5 | 1.365 | 1.164 | 1.365 | 0.177 | 1.189 | saturation |
| SPF | pfet_g5v0d10v5 | 3.300 | 1.113 | 0.001 | 1.167 | not applicable | closed |
| MPC0 | pfet_g5v0d10v5 | 1.365 | 1.164 | 1.365 | 0.177 | 1.189 | saturation |
| SPC0 | pfet_g5v0d10v5 | 3.300 | 1.115 | 0.001 | 1.167 | not applicable | closed |
| MPC1 | pfet_g5v0d10v5 | 1.365 | 1.164 | 1.365 | 0.177 | 1.189 | saturation |
| SPC1 | pfet_g5v0d10v5 | 3.300 | 1.114 | 0.001 | 1.167 | not applicable | closed |
| MAO | pfet_g5v0d10v5 | 1.406 | 1.164 | 2.160 | 0.207 | 1.953 | saturation |
| MDB | nfet_g5v0d10v5 | 1.140 | 0.908 | 1.140 | 0.197 | 0.943 | saturation |
| MNB | nfet_g5v0d10v5 | 1.140 | 0.907 | 1.934 | 0.198 | 1.736 | saturation |
| CP | nfet_g5v0d10v5 | 1.934 | 0.900 | 0.000 | 0.783 | not applicable | inversion |
| MB1 | pfet_g5v0d10v5 | 1.366 | 1.183 | 0.682 | 0.169 | 0.513 | saturation |
| MBR | pfet_g5v0d10v5 | 1.366 | 1.183 | 2.152 | 0.169 | 1.983 | saturation |
| MQ | pfet_g5v0d10v5 | 1.366 | 1.183 | 2.178 | 0.169 | 2.009 | saturation |
| MD2 | nfet_g5v0d10v5 | 1.122 | 0.908 | 1.122 | 0.184 | 0.938 | saturation |
| CN | pfet_g5v0d10v5 | 2.178 | 1.183 | -0.000 | 0.812 | not applicable | inversion |
| MB2 | nfet_g5v0d10v5 | 1.122 | 0.907 | 1.142 | 0.185 | 0.957 | saturation |

## Corner ss_hot

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner ss_hot --out build/op_report/ss_hot`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.065 | 0.688 | 2.432 | 0.323 | 2.110 | saturation |
| M2 | nfet_g5v0d10v5 | 1.367 | 1.058 | 2.235 | 0.312 | 1.923 | saturation |
| MR | nfet_g5v0d10v5 | 1.072 | 0.688 | 1.072 | 0.327 | 0.744 | saturation |
| C1 | nfet_g5v0d10v5 | 2.432 | 0.681 | 0.000 | 1.360 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.040 | 0.689 | 1.040 | 0.304 | 0.736 | saturation |
| MN | nfet_g5v0d10v5 | 1.040 | 0.689 | 2.091 | 0.304 | 1.787 | saturation |
| MAF | pfet_g5v0d10v5 | 1.207 | 0.851 | 1.207 | 0.297 | 0.910 | saturation |
| SAF | pfet_g5v0d10v5 | 3.300 | 0.786 | 0.001 | 1.579 | not applicable | closed |
| MAC2 | pfet_g5v0d10v5 | 0.559 | 1.054 | 0.559 | 0.054 | 0.505 | open leg |
| SAC2 | pfet_g5v0d10v5 | -0.000 | 0.778 | 0.650 | 0.055 | not applicable | open |
| MPF | pfet_g5v0d10v5 | 1.156 | 0.851 | 1.156 | 0.255 | 0.901 | saturation |
| SPF | pfet_g5v0d10v5 | 3.300 | 0.786 | 0.001 | 1.579 | not applicable | closed |
| MPC0 | pfet_g5v0d10v5 | 1.156 | 0.851 | 1.156 | 0.255 | 0.901 | saturation |
| SPC0 | pfet_g5v0d10v5 | 3.300 | 0.787 | 0.001 | 1.579 | not applicable | closed |
| MPC1 | pfet_g5v0d10v5 | 1.156 | 0.851 | 1.156 | 0.255 | 0.901 | saturation |
| SPC1 | pfet_g5v0d10v5 | 3.300 | 0.786 | 0.001 | 1.579 | not applicable | closed |
| MAO | pfet_g5v0d10v5 | 1.209 | 0.851 | 2.253 | 0.298 | 1.955 | saturation |
| MDB | nfet_g5v0d10v5 | 1.047 | 0.689 | 1.047 | 0.309 | 0.738 | saturation |
| MNB | nfet_g5v0d10v5 | 1.047 | 0.688 | 2.143 | 0.309 | 1.833 | saturation |
| CP | nfet_g5v0d10v5 | 2.143 | 0.681 | 0.000 | 1.132 | not applicable | inversion |
| MB1 | pfet_g5v0d10v5 | 1.157 | 0.870 | 0.867 | 0.249 | 0.618 | saturation |
| MBR | pfet_g5v0d10v5 | 1.157 | 0.870 | 2.228 | 0.249 | 1.979 | saturation |
| MQ | pfet_g5v0d10v5 | 1.157 | 0.869 | 2.271 | 0.249 | 2.022 | saturation |
| MD2 | nfet_g5v0d10v5 | 1.028 | 0.689 | 1.028 | 0.296 | 0.733 | saturation |
| CN | pfet_g5v0d10v5 | 2.272 | 0.869 | 0.000 | 1.162 | not applicable | inversion |
| MB2 | nfet_g5v0d10v5 | 1.028 | 0.688 | 1.065 | 0.297 | 0.768 | saturation |

## Corner ff_cold

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner ff_cold --out build/op_report/ff_cold`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.096 | 0.868 | 2.514 | 0.195 | 2.319 | saturation |
| M2 | nfet_g5v0d10v5 | 1.417 | 1.236 | 2.203 | 0.184 | 2.019 | saturation |
| MR | nfet_g5v0d10v5 | 1.102 | 0.868 | 1.102 | 0.199 | 0.903 | saturation |
| C1 | nfet_g5v0d10v5 | 2.514 | 0.864 | 0.000 | 1.259 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.091 | 0.867 | 1.091 | 0.192 | 0.899 | saturation |
| MN | nfet_g5v0d10v5 | 1.091 | 0.867 | 1.980 | 0.192 | 1.788 | saturation |
| MAF | pfet_g5v0d10v5 | 1.319 | 1.085 | 1.319 | 0.202 | 1.117 | saturation |
| SAF | pfet_g5v0d10v5 | 3.300 | 1.015 | 0.001 | 1.200 | not applicable | closed |
| MAC2 | pfet_g5v0d10v5 | 0.827 | 1.238 | 0.827 | 0.031 | 0.796 | open leg |
| SAC2 | pfet_g5v0d10v5 | -0.000 | 1.006 | 0.493 | 0.032 | not applicable | open |
| MPF | pfet_g5v0d10v5 | 1.279 | 1.085 | 1.279 | 0.172 | 1.107 | saturation |
| SPF | pfet_g5v0d10v5 | 3.300 | 1.016 | 0.001 | 1.200 | not applicable | closed |
| MPC0 | pfet_g5v0d10v5 | 1.279 | 1.085 | 1.279 | 0.172 | 1.107 | saturation |
| SPC0 | pfet_g5v0d10v5 | 3.300 | 1.015 | 0.001 | 1.200 | not applicable | closed |
| MPC1 | pfet_g5v0d10v5 | 1.279 | 1.085 | 1.279 | 0.172 | 1.107 | saturation |
| SPC1 | pfet_g5v0d10v5 | 3.300 | 1.016 | 0.001 | 1.200 | not applicable | closed |
| MAO | pfet_g5v0d10v5 | 1.320 | 1.085 | 2.204 | 0.203 | 2.002 | saturation |
| MDB | nfet_g5v0d10v5 | 1.095 | 0.867 | 1.095 | 0.195 | 0.900 | saturation |
| MNB | nfet_g5v0d10v5 | 1.095 | 0.868 | 2.020 | 0.194 | 1.826 | saturation |
| CP | nfet_g5v0d10v5 | 2.020 | 0.864 | 0.000 | 0.877 | not applicable | inversion |
| MB1 | pfet_g5v0d10v5 | 1.279 | 1.102 | 0.786 | 0.164 | 0.621 | saturation |
| MBR | pfet_g5v0d10v5 | 1.279 | 1.102 | 2.198 | 0.164 | 2.033 | saturation |
| MQ | pfet_g5v0d10v5 | 1.279 | 1.102 | 2.226 | 0.164 | 2.061 | saturation |
| MD2 | nfet_g5v0d10v5 | 1.074 | 0.867 | 1.074 | 0.180 | 0.894 | saturation |
| CN | pfet_g5v0d10v5 | 2.226 | 1.103 | 0.000 | 0.915 | not applicable | inversion |
| MB2 | nfet_g5v0d10v5 | 1.074 | 0.868 | 1.096 | 0.179 | 0.918 | saturation |

## Corner ff_hot

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner ff_hot --out build/op_report/ff_hot`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.015 | 0.649 | 2.318 | 0.315 | 2.003 | saturation |
| M2 | nfet_g5v0d10v5 | 1.303 | 1.005 | 2.285 | 0.302 | 1.983 | saturation |
| MR | nfet_g5v0d10v5 | 1.021 | 0.649 | 1.021 | 0.320 | 0.702 | saturation |
| C1 | nfet_g5v0d10v5 | 2.318 | 0.645 | 0.000 | 1.297 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 0.992 | 0.648 | 0.992 | 0.300 | 0.692 | saturation |
| MN | nfet_g5v0d10v5 | 0.992 | 0.648 | 2.179 | 0.300 | 1.879 | saturation |
| MAF | pfet_g5v0d10v5 | 1.119 | 0.772 | 1.119 | 0.290 | 0.829 | saturation |
| SAF | pfet_g5v0d10v5 | 3.300 | 0.695 | 0.001 | 1.618 | not applicable | closed |
| MAC2 | pfet_g5v0d10v5 | 0.534 | 0.957 | 0.534 | 0.054 | 0.480 | open leg |
| SAC2 | pfet_g5v0d10v5 | -0.000 | 0.684 | 0.587 | 0.055 | not applicable | open |
| MPF | pfet_g5v0d10v5 | 1.068 | 0.771 | 1.068 | 0.249 | 0.820 | saturation |
| SPF | pfet_g5v0d10v5 | 3.300 | 0.695 | 0.001 | 1.618 | not applicable | closed |
| MPC0 | pfet_g5v0d10v5 | 1.068 | 0.772 | 1.068 | 0.248 | 0.820 | saturation |
| SPC0 | pfet_g5v0d10v5 | 3.300 | 0.694 | 0.001 | 1.618 | not applicable | closed |
| MPC1 | pfet_g5v0d10v5 | 1.068 | 0.771 | 1.068 | 0.248 | 0.820 | saturation |
| SPC1 | pfet_g5v0d10v5 | 3.300 | 0.695 | 0.001 | 1.618 | not applicable | closed |
| MAO | pfet_g5v0d10v5 | 1.121 | 0.771 | 2.301 | 0.292 | 2.009 | saturation |
| MDB | nfet_g5v0d10v5 | 0.999 | 0.648 | 0.999 | 0.305 | 0.694 | saturation |
| MNB | nfet_g5v0d10v5 | 0.999 | 0.649 | 2.231 | 0.304 | 1.927 | saturation |
| CP | nfet_g5v0d10v5 | 2.231 | 0.644 | 0.000 | 1.229 | not applicable | inversion |
| MB1 | pfet_g5v0d10v5 | 1.069 | 0.789 | 0.982 | 0.243 | 0.739 | saturation |
| MBR | pfet_g5v0d10v5 | 1.069 | 0.789 | 2.278 | 0.243 | 2.036 | saturation |
| MQ | pfet_g5v0d10v5 | 1.069 | 0.789 | 2.323 | 0.243 | 2.081 | saturation |
| MD2 | nfet_g5v0d10v5 | 0.976 | 0.648 | 0.976 | 0.288 | 0.688 | saturation |
| CN | pfet_g5v0d10v5 | 2.324 | 0.789 | 0.000 | 1.271 | not applicable | inversion |
| MB2 | nfet_g5v0d10v5 | 0.976 | 0.649 | 1.015 | 0.287 | 0.728 | saturation |

## Corner sf_cold

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner sf_cold --out build/op_report/sf_cold`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.073 | 0.844 | 2.459 | 0.195 | 2.264 | saturation |
| M2 | nfet_g5v0d10v5 | 1.386 | 1.206 | 2.227 | 0.183 | 2.044 | saturation |
| MR | nfet_g5v0d10v5 | 1.078 | 0.844 | 1.078 | 0.199 | 0.879 | saturation |
| C1 | nfet_g5v0d10v5 | 2.459 | 0.841 | 0.000 | 1.233 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.067 | 0.841 | 1.067 | 0.193 | 0.874 | saturation |
| MN | nfet_g5v0d10v5 | 1.067 | 0.841 | 1.854 | 0.193 | 1.661 | saturation |
| MAF | pfet_g5v0d10v5 | 1.445 | 1.205 | 1.445 | 0.206 | 1.239 | saturation |
| SAF | pfet_g5v0d10v5 | 3.300 | 1.161 | 0.001 | 1.157 | not applicable | closed |
| MAC2 | pfet_g5v0d10v5 | 0.950 | 1.359 | 0.950 | 0.031 | 0.918 | open leg |
| SAC2 | pfet_g5v0d10v5 | -0.000 | 1.153 | 0.496 | 0.032 | not applicable | open |
| MPF | pfet_g5v0d10v5 | 1.403 | 1.205 | 1.403 | 0.174 | 1.228 | saturation |
| SPF | pfet_g5v0d10v5 | 3.300 | 1.160 | 0.001 | 1.157 | not applicable | closed |
| MPC0 | pfet_g5v0d10v5 | 1.403 | 1.205 | 1.403 | 0.175 | 1.228 | saturation |
| SPC0 | pfet_g5v0d10v5 | 3.300 | 1.162 | 0.001 | 1.156 | not applicable | closed |
| MPC1 | pfet_g5v0d10v5 | 1.403 | 1.205 | 1.403 | 0.174 | 1.228 | saturation |
| SPC1 | pfet_g5v0d10v5 | 3.300 | 1.160 | 0.001 | 1.157 | not applicable | closed |
| MAO | pfet_g5v0d10v5 | 1.446 | 1.205 | 2.229 | 0.207 | 2.022 | saturation |
| MDB | nfet_g5v0d10v5 | 1.071 | 0.841 | 1.071 | 0.196 | 0.875 | saturation |
| MNB | nfet_g5v0d10v5 | 1.071 | 0.843 | 1.896 | 0.194 | 1.702 | saturation |
| CP | nfet_g5v0d10v5 | 1.896 | 0.841 | 0.000 | 0.800 | not applicable | inversion |
| MB1 | pfet_g5v0d10v5 | 1.404 | 1.223 | 0.841 | 0.167 | 0.674 | saturation |
| MBR | pfet_g5v0d10v5 | 1.404 | 1.223 | 2.222 | 0.167 | 2.055 | saturation |
| MQ | pfet_g5v0d10v5 | 1.404 | 1.223 | 2.251 | 0.167 | 2.084 | saturation |
| MD2 | nfet_g5v0d10v5 | 1.049 | 0.841 | 1.049 | 0.180 | 0.869 | saturation |
| CN | pfet_g5v0d10v5 | 2.251 | 1.223 | -0.000 | 0.838 | not applicable | inversion |
| MB2 | nfet_g5v0d10v5 | 1.049 | 0.844 | 1.073 | 0.178 | 0.895 | saturation |

## Corner sf_hot

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner sf_hot --out build/op_report/sf_hot`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 0.992 | 0.625 | 2.264 | 0.316 | 1.948 | saturation |
| M2 | nfet_g5v0d10v5 | 1.272 | 0.975 | 2.308 | 0.301 | 2.007 | saturation |
| MR | nfet_g5v0d10v5 | 0.998 | 0.625 | 0.998 | 0.320 | 0.678 | saturation |
| C1 | nfet_g5v0d10v5 | 2.264 | 0.622 | 0.000 | 1.273 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 0.968 | 0.622 | 0.968 | 0.301 | 0.667 | saturation |
| MN | nfet_g5v0d10v5 | 0.968 | 0.622 | 2.051 | 0.301 | 1.750 | saturation |
| MAF | pfet_g5v0d10v5 | 1.247 | 0.892 | 1.247 | 0.296 | 0.951 | saturation |
| SAF | pfet_g5v0d10v5 | 3.300 | 0.837 | 0.001 | 1.561 | not applicable | closed |
| MAC2 | pfet_g5v0d10v5 | 0.584 | 1.098 | 0.584 | 0.054 | 0.529 | open leg |
| SAC2 | pfet_g5v0d10v5 | -0.000 | 0.826 | 0.665 | 0.055 | not applicable | open |
| MPF | pfet_g5v0d10v5 | 1.194 | 0.892 | 1.194 | 0.253 | 0.941 | saturation |
| SPF | pfet_g5v0d10v5 | 3.300 | 0.836 | 0.001 | 1.561 | not applicable | closed |
| MPC0 | pfet_g5v0d10v5 | 1.194 | 0.891 | 1.194 | 0.253 | 0.941 | saturation |
| SPC0 | pfet_g5v0d10v5 | 3.300 | 0.838 | 0.001 | 1.560 | not applicable | closed |
| MPC1 | pfet_g5v0d10v5 | 1.194 | 0.892 | 1.194 | 0.253 | 0.941 | saturation |
| SPC1 | pfet_g5v0d10v5 | 3.300 | 0.836 | 0.001 | 1.561 | not applicable | closed |
| MAO | pfet_g5v0d10v5 | 1.249 | 0.891 | 2.325 | 0.298 | 2.027 | saturation |
| MDB | nfet_g5v0d10v5 | 0.975 | 0.622 | 0.975 | 0.306 | 0.669 | saturation |
| MNB | nfet_g5v0d10v5 | 0.975 | 0.624 | 2.105 | 0.304 | 1.801 | saturation |
| CP | nfet_g5v0d10v5 | 2.105 | 0.621 | 0.000 | 1.148 | not applicable | inversion |
| MB1 | pfet_g5v0d10v5 | 1.195 | 0.910 | 1.036 | 0.247 | 0.789 | saturation |
| MBR | pfet_g5v0d10v5 | 1.195 | 0.910 | 2.302 | 0.247 | 2.055 | saturation |
| MQ | pfet_g5v0d10v5 | 1.195 | 0.910 | 2.348 | 0.247 | 2.101 | saturation |
| MD2 | nfet_g5v0d10v5 | 0.952 | 0.622 | 0.952 | 0.289 | 0.663 | saturation |
| CN | pfet_g5v0d10v5 | 2.348 | 0.909 | 0.000 | 1.192 | not applicable | inversion |
| MB2 | nfet_g5v0d10v5 | 0.952 | 0.625 | 0.992 | 0.287 | 0.705 | saturation |

## Corner fs_cold

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner fs_cold --out build/op_report/fs_cold`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.166 | 0.932 | 2.673 | 0.199 | 2.474 | saturation |
| M2 | nfet_g5v0d10v5 | 1.507 | 1.317 | 2.134 | 0.192 | 1.942 | saturation |
| MR | nfet_g5v0d10v5 | 1.172 | 0.932 | 1.172 | 0.203 | 0.968 | saturation |
| C1 | nfet_g5v0d10v5 | 2.673 | 0.923 | 0.000 | 1.338 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.160 | 0.934 | 1.160 | 0.193 | 0.967 | saturation |
| MN | nfet_g5v0d10v5 | 1.160 | 0.934 | 2.020 | 0.193 | 1.827 | saturation |
| MAF | pfet_g5v0d10v5 | 1.278 | 1.044 | 1.278 | 0.202 | 1.077 | saturation |
| SAF | pfet_g5v0d10v5 | 3.300 | 0.969 | 0.001 | 1.209 | not applicable | closed |
| MAC2 | pfet_g5v0d10v5 | 0.787 | 1.197 | 0.787 | 0.031 | 0.755 | open leg |
| SAC2 | pfet_g5v0d10v5 | -0.000 | 0.962 | 0.493 | 0.032 | not applicable | open |
| MPF | pfet_g5v0d10v5 | 1.241 | 1.044 | 1.241 | 0.174 | 1.067 | saturation |
| SPF | pfet_g5v0d10v5 | 3.300 | 0.970 | 0.001 | 1.209 | not applicable | closed |
| MPC0 | pfet_g5v0d10v5 | 1.241 | 1.044 | 1.241 | 0.174 | 1.068 | saturation |
| SPC0 | pfet_g5v0d10v5 | 3.300 | 0.968 | 0.001 | 1.210 | not applicable | closed |
| MPC1 | pfet_g5v0d10v5 | 1.241 | 1.044 | 1.241 | 0.174 | 1.067 | saturation |
| SPC1 | pfet_g5v0d10v5 | 3.300 | 0.969 | 0.001 | 1.209 | not applicable | closed |
| MAO | pfet_g5v0d10v5 | 1.279 | 1.044 | 2.135 | 0.203 | 1.933 | saturation |
| MDB | nfet_g5v0d10v5 | 1.164 | 0.934 | 1.164 | 0.196 | 0.968 | saturation |
| MNB | nfet_g5v0d10v5 | 1.164 | 0.932 | 2.058 | 0.198 | 1.860 | saturation |
| CP | nfet_g5v0d10v5 | 2.058 | 0.923 | 0.000 | 0.860 | not applicable | inversion |
| MB1 | pfet_g5v0d10v5 | 1.242 | 1.062 | 0.627 | 0.167 | 0.461 | saturation |
| MBR | pfet_g5v0d10v5 | 1.242 | 1.062 | 2.128 | 0.167 | 1.961 | saturation |
| MQ | pfet_g5v0d10v5 | 1.242 | 1.062 | 2.153 | 0.166 | 1.987 | saturation |
| MD2 | nfet_g5v0d10v5 | 1.147 | 0.934 | 1.147 | 0.183 | 0.963 | saturation |
| CN | pfet_g5v0d10v5 | 2.153 | 1.063 | 0.000 | 0.889 | not applicable | inversion |
| MB2 | nfet_g5v0d10v5 | 1.147 | 0.931 | 1.166 | 0.186 | 0.980 | saturation |

## Corner fs_hot

Run: `signoff sim signoff/duiren.toml operating_point --schematic --corner fs_hot --out build/op_report/fs_hot`

| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | nfet_g5v0d10v5 | 1.088 | 0.712 | 2.486 | 0.322 | 2.164 | saturation |
| M2 | nfet_g5v0d10v5 | 1.398 | 1.089 | 2.212 | 0.313 | 1.899 | saturation |
| MR | nfet_g5v0d10v5 | 1.095 | 0.712 | 1.095 | 0.327 | 0.768 | saturation |
| C1 | nfet_g5v0d10v5 | 2.486 | 0.703 | 0.000 | 1.384 | not applicable | inversion |
| MD | nfet_g5v0d10v5 | 1.064 | 0.715 | 1.064 | 0.303 | 0.761 | saturation |
| MN | nfet_g5v0d10v5 | 1.064 | 0.715 | 2.219 | 0.303 | 1.916 | saturation |
| MAF | pfet_g5v0d10v5 | 1.079 | 0.731 | 1.079 | 0.291 | 0.789 | saturation |
| SAF | pfet_g5v0d10v5 | 3.300 | 0.645 | 0.001 | 1.635 | not applicable | closed |
| MAC2 | pfet_g5v0d10v5 | 0.520 | 0.908 | 0.520 | 0.054 | 0.466 | open leg |
| SAC2 | pfet_g5v0d10v5 | -0.000 | 0.636 | 0.561 | 0.055 | not applicable | open |
| MPF | pfet_g5v0d10v5 | 1.030 | 0.731 | 1.030 | 0.251 | 0.780 | saturation |
| SPF | pfet_g5v0d10v5 | 3.300 | 0.646 | 0.001 | 1.635 | not applicable | closed |
| MPC0 | pfet_g5v0d10v5 | 1.030 | 0.731 | 1.030 | 0.250 | 0.780 | saturation |
| SPC0 | pfet_g5v0d10v5 | 3.300 | 0.644 | 0.001 | 1.635 | not applicable | closed |
| MPC1 | pfet_g5v0d10v5 | 1.030 | 0.731 | 1.030 | 0.250 | 0.780 | saturation |
| SPC1 | pfet_g5v0d10v5 | 3.300 | 0.645 | 0.001 | 1.635 | not applicable | closed |
| MAO | pfet_g5v0d10v5 | 1.081 | 0.731 | 2.229 | 0.292 | 1.937 | saturation |
| MDB | nfet_g5v0d10v5 | 1.071 | 0.715 | 1.071 | 0.308 | 0.763 | saturation |
| MNB | nfet_g5v0d10v5 | 1.071 | 0.713 | 2.268 | 0.309 | 1.959 | saturation |
| CP | nfet_g5v0d10v5 | 2.269 | 0.704 | 0.000 | 1.212 | not applicable | inversion |
| MB1 | pfet_g5v0d10v5 | 1.031 | 0.749 | 0.814 | 0.245 | 0.569 | saturation |
| MBR | pfet_g5v0d10v5 | 1.031 | 0.749 | 2.205 | 0.245 | 1.960 | saturation |
| MQ | pfet_g5v0d10v5 | 1.031 | 0.749 | 2.247 | 0.245 | 2.003 | saturation |
| MD2 | nfet_g5v0d10v5 | 1.053 | 0.715 | 1.053 | 0.295 | 0.758 | saturation |
| CN | pfet_g5v0d10v5 | 2.247 | 0.750 | 0.000 | 1.240 | not applicable | inversion |
| MB2 | nfet_g5v0d10v5 | 1.053 | 0.712 | 1.088 | 0.297 | 0.791 | saturation |

## Headroom of the current sources

This table repeats the headroom of MB1 and MB2 from the corner tables, with the least value of each and its corner in the last row.

| Corner | MB1 | MB2 |
| --- | --- | --- |
| tt | 0.609 | 0.860 |
| tt_cold | 0.567 | 0.937 |
| tt_hot | 0.679 | 0.748 |
| ss_cold | 0.513 | 0.957 |
| ss_hot | 0.618 | 0.768 |
| ff_cold | 0.621 | 0.918 |
| ff_hot | 0.739 | 0.728 |
| sf_cold | 0.674 | 0.895 |
| sf_hot | 0.789 | 0.705 |
| fs_cold | 0.461 | 0.980 |
| fs_hot | 0.569 | 0.791 |
| Worst | 0.461 at fs_cold | 0.705 at sf_hot |

## Misses

Every transistor is in saturation or in an open leg, every switch is as code 4 sets it, and every MOS capacitor is in inversion at every corner.
