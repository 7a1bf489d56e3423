# CACE datasheet of the Beam-Trim channel (format 5.2). Written by cace/gen.tcl from spec/channel_spec.tsv and
# spec/corners.tsv; do not edit by hand. Templates: build/cace/templates (bench copies written by cace/gen.tcl).
name: channel
description: FBCM23 fast-timing detector channel ported to SKY130 (preamp, booster, 3-bit filter, discriminator)
PDK: sky130A
cace_format: 5.2
authorship:
  designer: Beam-Trim project
  creation_date: 2026-12-16
  license: see the repository
paths:
  root: ..
  schematic: xschem
  magic: build/layout_channel
  layout: build/cace/layout
  netlist: build/cace/netlist
  templates: build/cace/templates
  scripts: cace/scripts
  runs: build/cace/runs
  documentation: build/cace/doc
pins:
  IN:
    description: 'Detector input (virtual ground of the preamp)'
    direction: inout
    type: signal
  CAL:
    description: 'Calibration: steps through the 52 fF injection capacitor'
    direction: input
    type: signal
  IREF:
    description: 'Bias reference current, 10 uA into the pin'
    direction: input
    type: signal
  RF25:
    description: 'Feedback setting: high = 25 kOhm, low = 50 kOhm'
    direction: input
    type: digital
  S0:
    description: 'Filter code bit 0'
    direction: input
    type: digital
  S1:
    description: 'Filter code bit 1'
    direction: input
    type: digital
  S2:
    description: 'Filter code bit 2'
    direction: input
    type: digital
  AP:
    description: 'Booster output +, threshold DAC current input'
    direction: inout
    type: signal
  AN:
    description: 'Booster output -, threshold DAC current input'
    direction: inout
    type: signal
  DOUT:
    description: 'Discriminator output'
    direction: output
    type: digital
  VDD:
    description: 'Supply 1.8 V'
    direction: inout
    type: power
    Vmin: 1.71
    Vmax: 1.89
  VSS:
    description: 'Ground'
    direction: inout
    type: ground
default_conditions:
  corner:
    display: Corner
    description: Process corner, MOS and res/cap (section of the model library sim/models.tcl writes from the kit)
    typical: tt
  temperature:
    display: Temperature
    description: Ambient temperature
    unit: °C
    typical: 27
  vdd:
    display: Vdd
    description: Supply
    unit: V
    typical: 1.8
parameters:
  gain_tt:
    display: 'Charge gain at the discriminator input (tt/27/1.80)'
    unit: 'mV/fC'
    spec:
      gain:
        minimum:
          value: 50
        maximum:
          value: 70
      gain_rf25k:
        typical:
          value: any
    tool:
      ngspice:
        template: gain.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [leak, rf, charge, amp]
        script: gain.py
        script_variables: [gain, gain_rf25k]
    conditions:
      corner:
        typical: tt
      temperature:
        typical: 27
      vdd:
        typical: 1.80
  gain_ss_hh:
    display: 'Charge gain at the discriminator input (ss_hh/-40/1.71)'
    unit: 'mV/fC'
    spec:
      gain:
        minimum:
          value: 50
        maximum:
          value: 70
      gain_rf25k:
        typical:
          value: any
    tool:
      ngspice:
        template: gain.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [leak, rf, charge, amp]
        script: gain.py
        script_variables: [gain, gain_rf25k]
    conditions:
      corner:
        typical: ss_hh
      temperature:
        typical: -40
      vdd:
        typical: 1.71
  gain_ff_ll:
    display: 'Charge gain at the discriminator input (ff_ll/85/1.89)'
    unit: 'mV/fC'
    spec:
      gain:
        minimum:
          value: 50
        maximum:
          value: 70
      gain_rf25k:
        typical:
          value: any
    tool:
      ngspice:
        template: gain.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [leak, rf, charge, amp]
        script: gain.py
        script_variables: [gain, gain_rf25k]
    conditions:
      corner:
        typical: ff_ll
      temperature:
        typical: 85
      vdd:
        typical: 1.89
  peaking_tt:
    display: 'Peaking time error against the code table (tt/27/1.80)'
    unit: '%'
    spec:
      peaking_error:
        minimum:
          value: any
        maximum:
          value: 10
    tool:
      ngspice:
        template: peaking.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [code, peaking_time]
        script: peaking.py
        script_variables: [peaking_error]
    conditions:
      corner:
        typical: tt
      temperature:
        typical: 27
      vdd:
        typical: 1.80
  peaking_ss_hh:
    display: 'Peaking time error against the code table (ss_hh/-40/1.71)'
    unit: '%'
    spec:
      peaking_error:
        minimum:
          value: any
        maximum:
          value: 10
    tool:
      ngspice:
        template: peaking.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [code, peaking_time]
        script: peaking.py
        script_variables: [peaking_error]
    conditions:
      corner:
        typical: ss_hh
      temperature:
        typical: -40
      vdd:
        typical: 1.71
  peaking_ff_ll:
    display: 'Peaking time error against the code table (ff_ll/85/1.89)'
    unit: '%'
    spec:
      peaking_error:
        minimum:
          value: any
        maximum:
          value: 10
    tool:
      ngspice:
        template: peaking.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [code, peaking_time]
        script: peaking.py
        script_variables: [peaking_error]
    conditions:
      corner:
        typical: ff_ll
      temperature:
        typical: 85
      vdd:
        typical: 1.89
  walk_tt:
    display: 'Time walk 1.2 to 11 fC at a 1 fC threshold (tt/27/1.80)'
    unit: 'ns'
    spec:
      time_walk:
        minimum:
          value: any
        maximum:
          value: 5
    tool:
      ngspice:
        template: walk.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [charge, delay]
        script: walk.py
        script_variables: [time_walk]
    conditions:
      corner:
        typical: tt
      temperature:
        typical: 27
      vdd:
        typical: 1.80
  walk_ss_hh:
    display: 'Time walk 1.2 to 11 fC at a 1 fC threshold (ss_hh/-40/1.71)'
    unit: 'ns'
    spec:
      time_walk:
        minimum:
          value: any
        maximum:
          value: 5
    tool:
      ngspice:
        template: walk.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [charge, delay]
        script: walk.py
        script_variables: [time_walk]
    conditions:
      corner:
        typical: ss_hh
      temperature:
        typical: -40
      vdd:
        typical: 1.71
  walk_ff_ll:
    display: 'Time walk 1.2 to 11 fC at a 1 fC threshold (ff_ll/85/1.89)'
    unit: 'ns'
    spec:
      time_walk:
        minimum:
          value: any
        maximum:
          value: 5
    tool:
      ngspice:
        template: walk.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [charge, delay]
        script: walk.py
        script_variables: [time_walk]
    conditions:
      corner:
        typical: ff_ll
      temperature:
        typical: 85
      vdd:
        typical: 1.89
  enc_tt:
    display: 'Equivalent noise charge, 5 pF, 2 uA, codes 4 and 5 (tt/27/1.80)'
    unit: 'e-'
    spec:
      enc:
        minimum:
          value: any
        maximum:
          value: 1000
    tool:
      ngspice:
        template: enc.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [leak, rf, code, enc_case]
        script: enc.py
        script_variables: [enc]
    conditions:
      corner:
        typical: tt
      temperature:
        typical: 27
      vdd:
        typical: 1.80
  enc_ss_hh:
    display: 'Equivalent noise charge, 5 pF, 2 uA, codes 4 and 5 (ss_hh/-40/1.71)'
    unit: 'e-'
    spec:
      enc:
        minimum:
          value: any
        maximum:
          value: 1000
    tool:
      ngspice:
        template: enc.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [leak, rf, code, enc_case]
        script: enc.py
        script_variables: [enc]
    conditions:
      corner:
        typical: ss_hh
      temperature:
        typical: -40
      vdd:
        typical: 1.71
  enc_ff_ll:
    display: 'Equivalent noise charge, 5 pF, 2 uA, codes 4 and 5 (ff_ll/85/1.89)'
    unit: 'e-'
    spec:
      enc:
        minimum:
          value: any
        maximum:
          value: 1000
    tool:
      ngspice:
        template: enc.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [leak, rf, code, enc_case]
        script: enc.py
        script_variables: [enc]
    conditions:
      corner:
        typical: ff_ll
      temperature:
        typical: 85
      vdd:
        typical: 1.89
  current_tt:
    display: 'Supply current per channel (tt/27/1.80)'
    unit: 'mA'
    spec:
      supply_current:
        minimum:
          value: any
        maximum:
          value: 4
    tool:
      ngspice:
        template: current.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [supply_current_ma]
        script: current.py
        script_variables: [supply_current]
    conditions:
      corner:
        typical: tt
      temperature:
        typical: 27
      vdd:
        typical: 1.80
  current_ss_hh:
    display: 'Supply current per channel (ss_hh/-40/1.71)'
    unit: 'mA'
    spec:
      supply_current:
        minimum:
          value: any
        maximum:
          value: 4
    tool:
      ngspice:
        template: current.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [supply_current_ma]
        script: current.py
        script_variables: [supply_current]
    conditions:
      corner:
        typical: ss_hh
      temperature:
        typical: -40
      vdd:
        typical: 1.71
  current_ff_ll:
    display: 'Supply current per channel (ff_ll/85/1.89)'
    unit: 'mA'
    spec:
      supply_current:
        minimum:
          value: any
        maximum:
          value: 4
    tool:
      ngspice:
        template: current.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [supply_current_ma]
        script: current.py
        script_variables: [supply_current]
    conditions:
      corner:
        typical: ff_ll
      temperature:
        typical: 85
      vdd:
        typical: 1.89
  current_sf:
    display: 'Supply current per channel (sf/27/1.80)'
    unit: 'mA'
    spec:
      supply_current:
        minimum:
          value: any
        maximum:
          value: 4
    tool:
      ngspice:
        template: current.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [supply_current_ma]
        script: current.py
        script_variables: [supply_current]
    conditions:
      corner:
        typical: sf
      temperature:
        typical: 27
      vdd:
        typical: 1.80
  current_fs:
    display: 'Supply current per channel (fs/27/1.80)'
    unit: 'mA'
    spec:
      supply_current:
        minimum:
          value: any
        maximum:
          value: 4
    tool:
      ngspice:
        template: current.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [supply_current_ma]
        script: current.py
        script_variables: [supply_current]
    conditions:
      corner:
        typical: fs
      temperature:
        typical: 27
      vdd:
        typical: 1.80
  dnl_tt:
    display: 'Threshold DAC DNL (two trim DACs and the global DAC) (tt/27/1.80)'
    unit: 'LSB'
    spec:
      dac_dnl:
        minimum:
          value: any
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: dnl.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [code, i_ta, i_tb, i_g]
        script: dnl.py
        script_variables: [dac_dnl]
    conditions:
      corner:
        typical: tt
      temperature:
        typical: 27
      vdd:
        typical: 1.80
  dnl_ss_hh:
    display: 'Threshold DAC DNL (two trim DACs and the global DAC) (ss_hh/-40/1.71)'
    unit: 'LSB'
    spec:
      dac_dnl:
        minimum:
          value: any
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: dnl.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [code, i_ta, i_tb, i_g]
        script: dnl.py
        script_variables: [dac_dnl]
    conditions:
      corner:
        typical: ss_hh
      temperature:
        typical: -40
      vdd:
        typical: 1.71
  dnl_ff_ll:
    display: 'Threshold DAC DNL (two trim DACs and the global DAC) (ff_ll/85/1.89)'
    unit: 'LSB'
    spec:
      dac_dnl:
        minimum:
          value: any
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: dnl.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [code, i_ta, i_tb, i_g]
        script: dnl.py
        script_variables: [dac_dnl]
    conditions:
      corner:
        typical: ff_ll
      temperature:
        typical: 85
      vdd:
        typical: 1.89
  dnl_sf:
    display: 'Threshold DAC DNL (two trim DACs and the global DAC) (sf/27/1.80)'
    unit: 'LSB'
    spec:
      dac_dnl:
        minimum:
          value: any
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: dnl.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [code, i_ta, i_tb, i_g]
        script: dnl.py
        script_variables: [dac_dnl]
    conditions:
      corner:
        typical: sf
      temperature:
        typical: 27
      vdd:
        typical: 1.80
  dnl_fs:
    display: 'Threshold DAC DNL (two trim DACs and the global DAC) (fs/27/1.80)'
    unit: 'LSB'
    spec:
      dac_dnl:
        minimum:
          value: any
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: dnl.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [code, i_ta, i_tb, i_g]
        script: dnl.py
        script_variables: [dac_dnl]
    conditions:
      corner:
        typical: fs
      temperature:
        typical: 27
      vdd:
        typical: 1.80
  threshold_mc_tt:
    display: 'Untrimmed threshold offset (rest level - trip level), mismatch Monte Carlo (tt_mm/27/1.80)'
    unit: 'mV'
    spec:
      threshold_offset_sigma:
        typical:
          value: any
      threshold_offset_mean:
        typical:
          value: any
    tool:
      ngspice:
        template: threshold_mc.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [rest_level, trip_level]
        script: threshold_mc.py
        script_variables: [threshold_offset_sigma, threshold_offset_mean]
        collate: iterations
    conditions:
      corner:
        typical: tt_mm
      temperature:
        typical: 27
      vdd:
        typical: 1.80
      iterations:
        minimum: 1
        maximum: 10
        step: linear
        stepsize: 1
  threshold_mc_ss_hh:
    display: 'Untrimmed threshold offset (rest level - trip level), mismatch Monte Carlo (ss_hh_mm/-40/1.71)'
    unit: 'mV'
    spec:
      threshold_offset_sigma:
        typical:
          value: any
      threshold_offset_mean:
        typical:
          value: any
    tool:
      ngspice:
        template: threshold_mc.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [rest_level, trip_level]
        script: threshold_mc.py
        script_variables: [threshold_offset_sigma, threshold_offset_mean]
        collate: iterations
    conditions:
      corner:
        typical: ss_hh_mm
      temperature:
        typical: -40
      vdd:
        typical: 1.71
      iterations:
        minimum: 1
        maximum: 10
        step: linear
        stepsize: 1
  threshold_mc_ff_ll:
    display: 'Untrimmed threshold offset (rest level - trip level), mismatch Monte Carlo (ff_ll_mm/85/1.89)'
    unit: 'mV'
    spec:
      threshold_offset_sigma:
        typical:
          value: any
      threshold_offset_mean:
        typical:
          value: any
    tool:
      ngspice:
        template: threshold_mc.sch
        spiceinit_path: build/cace/spiceinit
        format: ascii
        suffix: .data
        variables: [rest_level, trip_level]
        script: threshold_mc.py
        script_variables: [threshold_offset_sigma, threshold_offset_mean]
        collate: iterations
    conditions:
      corner:
        typical: ff_ll_mm
      temperature:
        typical: 85
      vdd:
        typical: 1.89
      iterations:
        minimum: 1
        maximum: 10
        step: linear
        stepsize: 1
  drc_magic:
    display: 'DRC errors, Magic drc(full)'
    spec:
      drc_errors:
        maximum:
          value: 0
    tool:
      magic_drc:
        args: ['-rcfile', '$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc']
  drc_klayout:
    display: 'DRC errors, KLayout full deck (feol, beol, offgrid)'
    spec:
      drc_errors:
        maximum:
          value: 0
    tool:
      klayout_drc:
        args: ['-rd', 'feol=true', '-rd', 'beol=true', '-rd', 'offgrid=true']
  lvs:
    display: 'LVS against the schematic (netgen)'
    spec:
      lvs_errors:
        maximum:
          value: 0
    tool:
      netgen_lvs
