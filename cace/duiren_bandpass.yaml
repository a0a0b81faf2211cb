# Duiren CACE datasheet
name: duiren_bandpass
description: Tunable band-pass filter on the gyrator-C active inductor duiren_inductor, SKY130, 3.3 V
PDK: sky130A
cace_format: 5.2

# Name the folders
# Paths are relative to the project root. Netlists and runs go under build/.
paths:
  root: ..
  schematic: xschem
  layout: build/gds
  netlist: build/cace/netlist
  runs: build/cace/runs
  templates: cace/templates
  scripts: cace/scripts

pins:
  in:
    description: Filter input, DC level at vcm
    type: signal
    direction: input
  out:
    description: Filter output, the inductor terminal, 100 fF load assumed
    type: signal
    direction: output
  vcm:
    description: DC level of the inductor terminal
    type: signal
    direction: output
  iref:
    description: Reference current, 2 uA into the pin
    type: signal
    direction: input
  code0:
    description: Tuning code bit 0
    type: digital
    direction: input
  code1:
    description: Tuning code bit 1
    type: digital
    direction: input
  code2:
    description: Tuning code bit 2
    type: digital
    direction: input
  vdd:
    description: Supply, 3.3 V
    type: power
    direction: inout
  vss:
    description: Ground and substrate
    type: ground
    direction: inout

# Give the conditions
# Each corner names a section of build/cace/corners.lib, which make cace
# writes from the corners of the specification, with their temperatures.
default_conditions:
  vdd:
    display: Supply
    unit: V
    typical: 3.3
  corner:
    display: Corner
    enumerate: [tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot, sf_cold, sf_hot, fs_cold, fs_hot]
  code:
    display: Tuning code
    enumerate: [0, 1, 2, 3, 4, 5, 6, 7]

parameters:
  centre_frequency:
    display: Centre frequency at tt and code 4
    description: Filter centre frequency at the nominal tuning code, bound at the typical corner only
    spec:
      f0:
        display: Centre frequency
        unit: MHz
        minimum:
          value: 4
        maximum:
          value: 6
      gain:
        display: Peak gain
        unit: dB
        typical:
          value: any
      q:
        display: Filter Q
        typical:
          value: any
    conditions:
      corner:
        enumerate: [tt]
      code:
        enumerate: [4]
    tool:
      ngspice:
        template: bandpass_ac.sch
        spiceinit_path: cace/spiceinit
        variables: [f0, gain, q, bandwidth]

  bandpass_response:
    display: Band-pass response at every code and corner
    description: f0, peak gain, filter Q and bandwidth, reported without a limit
    spec:
      f0:
        display: Centre frequency, every code and corner
        unit: MHz
        typical:
          value: any
      gain:
        display: Peak gain, every code and corner
        unit: dB
        typical:
          value: any
      q:
        display: Filter Q, every code and corner
        typical:
          value: any
    variables:
      f0:
        display: Centre frequency
        unit: Hz
      gain:
        display: Peak gain
        unit: dB
      q:
        display: Filter Q
    tool:
      ngspice:
        template: bandpass_ac.sch
        spiceinit_path: cace/spiceinit
        variables: [f0, gain, q, bandwidth]
    plot:
      centre_frequency_code:
        type: xyplot
        xaxis: code
        yaxis: f0
        limits: false
      peak_gain_code:
        type: xyplot
        xaxis: code
        yaxis: gain
        limits: false
      filter_q_code:
        type: xyplot
        xaxis: code
        yaxis: q
        limits: false

  supply_current:
    display: Supply current
    description: Current from the 3.3 V supply, reference included, at every tuning code
    spec:
      idd:
        display: Supply current, every code and corner
        unit: uA
        typical:
          value: any
        maximum:
          value: 100
    variables:
      idd:
        display: Supply current
        unit: A
    tool:
      ngspice:
        template: supply.sch
        spiceinit_path: cace/spiceinit
        variables: [idd]
    plot:
      supply_current_code:
        type: xyplot
        xaxis: code
        yaxis: idd
        limits: false

  thd:
    display: THD at f0, 60 mV peak
    description: THD at the corner's own centre frequency, 60 mV peak input, at codes 0, 4 and 7
    spec:
      thd:
        display: THD, codes 0, 4 and 7, every corner
        unit: "%"
        typical:
          value: any
        maximum:
          value: 5
    variables:
      thd:
        display: THD
        unit: fraction
    conditions:
      code:
        enumerate: [0, 4, 7]
    tool:
      ngspice:
        template: bandpass_thd.sch
        spiceinit_path: cace/spiceinit
        variables: [thd, f0, fundamental]
    plot:
      thd_code:
        type: xyplot
        xaxis: code
        yaxis: thd
        limits: false

  dynamic_range:
    display: Dynamic range with the bars' noise
    description: Input amplitude at 5 % THD over the input-referred noise from 10 kHz to 1 GHz, at codes 0, 4 and 7, with every xhigh_po bar a plain resistor of its value
    spec:
      dr:
        display: Dynamic range, codes 0, 4 and 7, every corner
        unit: dB
        typical:
          value: any
        minimum:
          value: 50
      vn_in:
        display: Input-referred noise, 10 kHz to 1 GHz
        unit: uV
        typical:
          value: any
      a5:
        display: Input amplitude at 5 % THD
        unit: mV
        typical:
          value: any
    variables:
      dr:
        display: Dynamic range
        unit: dB
      vn_in:
        display: Input-referred noise
        unit: V
      a5:
        display: Amplitude at 5 % THD
        unit: V
    conditions:
      code:
        enumerate: [0, 4, 7]
    tool:
      ngspice:
        template: bandpass_dr.sch
        spiceinit_path: cace/spiceinit
        variables: [vn_in, vn_out, a5, dr, f0, gain]
    plot:
      dynamic_range_code:
        type: xyplot
        xaxis: code
        yaxis: dr
        limits: false

  tuning_ratio:
    display: Tuning ratio of the inductor
    description: Largest over smallest inductance across the tuning codes, at 1 MHz
    spec:
      ratio:
        display: Tuning ratio
        typical:
          value: any
        minimum:
          value: 3
    variables:
      code:
        display: Tuning code
      inductance:
        display: L at 1 MHz
        unit: H
    tool:
      ngspice:
        template: inductor_code.sch
        spiceinit_path: cace/spiceinit
        variables: [code, inductance, quality, ratio]
    plot:
      inductance_code:
        type: xyplot
        xaxis: code
        yaxis: inductance

  prediction:
    display: Sizing prediction of L and Q
    description: Predicted against simulated L and Q at the frequency of the sized design, code 4, at tt, ss_hot and ff_cold
    spec:
      l_error:
        display: L prediction error
        unit: "%"
        typical:
          value: any
        maximum:
          value: 25
      q_error:
        display: Q prediction error
        unit: "%"
        typical:
          value: any
        maximum:
          value: 25
    conditions:
      corner:
        enumerate: [tt, ss_hot, ff_cold]
    tool:
      ngspice:
        template: inductor_prediction.sch
        spiceinit_path: cace/spiceinit
        variables: [inductance, q, l_error, q_error]

  inductor_impedance:
    display: Inductor impedance against frequency
    description: Z, L and Q of duiren_inductor at code 4 from 10 kHz to 100 MHz, reported without a limit
    variables:
      frequency:
        display: Frequency
        unit: Hz
      impedance:
        display: "|Z|"
        unit: Ohm
      inductance:
        display: L
        unit: H
      quality:
        display: Q
    tool:
      ngspice:
        template: inductor_impedance.sch
        spiceinit_path: cace/spiceinit
        variables: [frequency, impedance, inductance, quality]
    plot:
      impedance_frequency:
        type: loglog
        xaxis: frequency
        yaxis: impedance
      inductance_frequency:
        type: semilogx
        xaxis: frequency
        yaxis: inductance
