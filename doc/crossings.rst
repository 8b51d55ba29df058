Crossings
=========

Each block's shortest bench was run once at the six crossings of the specification's ranges, and
at one more with the passives at opposite corners, by ``make crossings`` (``scripts/crossings.py``,
which also wrote this file), with csa_core extracted from its layout and every other block
schematic. Decay and wake-up ran at the two crossings named in the script. Every figure is held
to the limit of the row that names it at the locked corners. The margins, from the schematic
because they name devices, are the least saturation margin (vds - vdss) among the bias and core
devices that must stay saturated, and the replica offset in - vrep. Rows that hold at named
corners only are printed without a verdict.

ff_3v0_hot_bcs
--------------

ff, 3.0 V, 70 C, bcs passives.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Limit
     - Status
   * - gain_typ
     - ff_3v0_hot_bcs
     - 54.09 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_typ
     - ff_3v0_hot_bcs
     - 0.6874 us
     - >= 0.9, <= 1.1
     - printed (the row holds at typ only)
   * - gain
     - ff_3v0_hot_bcs
     - 54.09 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ff_3v0_hot_bcs
     - 0.6874 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ff_3v0_hot_bcs
     - 27.41 e-
     - <= 60
     - met
   * - inl
     - ff_3v0_hot_bcs
     - 0.01969 %
     - <= 0.5
     - met
   * - power
     - ff_3v0_hot_bcs
     - 1.452 mW
     - <= 2
     - printed (the row holds at typ only)
   * - enc_stretch
     - ff_3v0_hot_bcs
     - 27.41 e-
     - <= 35
     - printed (the row holds at typ only) (stretch)
   * - inl_stretch
     - ff_3v0_hot_bcs
     - 0.01969 %
     - <= 0.1
     - printed (the row holds at typ only) (stretch)
   * - stability_csa
     - ff_3v0_hot_bcs
     - 65.36 deg
     - >= 45
     - met
   * - stability_shaper
     - ff_3v0_hot_bcs
     - 79.49 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ff_3v0_hot_bcs
     - 65.36 deg
     - >= 45
     - met
   * - inl_leakage
     - ff_3v0_hot_bcs ileak=1p
     - 0.009721 %
     - <= 0.5
     - met
   * - inl_leakage
     - ff_3v0_hot_bcs ileak=100p
     - 0.1141 %
     - <= 0.5
     - met
   * - servo_overshoot
     - ff_3v0_hot_bcs
     - 0.1021 %
     - <= 25
     - met
   * - gain_fast_typ
     - ff_3v0_hot_bcs tsel=1
     - 50.29 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_fast_typ
     - ff_3v0_hot_bcs tsel=1
     - 0.3749 us
     - >= 0.45, <= 0.55
     - printed (the row holds at typ only)
   * - gain_fast
     - ff_3v0_hot_bcs tsel=1
     - 50.29 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak_fast
     - ff_3v0_hot_bcs tsel=1
     - 0.3749 us
     - >= 0.275, <= 0.85
     - met
   * - enc_fast
     - ff_3v0_hot_bcs ileak=10p tsel=1
     - 29.63 e-
     - <= 60
     - met
   * - enc_fast
     - ff_3v0_hot_bcs ileak=100p tsel=1
     - 37.55 e-
     - <= 60
     - met
   * - inl_fast
     - ff_3v0_hot_bcs ileak=1p tsel=1
     - 0.03491 %
     - <= 0.5
     - met
   * - inl_fast
     - ff_3v0_hot_bcs ileak=100p tsel=1
     - 0.1038 %
     - <= 0.5
     - met
   * - stability_shaper_fast
     - ff_3v0_hot_bcs tsel=1
     - 87.37 deg
     - >= 45
     - met
   * - range_switch
     - ff_3v0_hot_bcs ileak=10p
     - 0 us
     - <= 20
     - met
   * - range_switch
     - ff_3v0_hot_bcs ileak=100p
     - 0 us
     - <= 20
     - met
   * - psrr
     - ff_3v0_hot_bcs
     - 0.2321 
     - <= 1
     - printed (the row holds at typ only)
   * - psrr_corners
     - ff_3v0_hot_bcs
     - 0.2321 
     - <= 1
     - met (stretch)
   * - margins.bias_dist_margin_mv
     - ff_3v0_hot_bcs (schematic)
     - 140.6 mV
     - >= 100
     - met
   * - margins.csa_core_margin_mv
     - ff_3v0_hot_bcs (schematic)
     - 155 mV
     - 
     - printed
   * - margins.replica_offset_mv
     - ff_3v0_hot_bcs (schematic)
     - -1.223 mV
     - 
     - printed

ss_3v6_cold_wcs
---------------

ss, 3.6 V, -20 C, wcs passives.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Limit
     - Status
   * - gain_typ
     - ss_3v6_cold_wcs
     - 45.95 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_typ
     - ss_3v6_cold_wcs
     - 1.441 us
     - >= 0.9, <= 1.1
     - printed (the row holds at typ only)
   * - gain
     - ss_3v6_cold_wcs
     - 45.95 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ss_3v6_cold_wcs
     - 1.441 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ss_3v6_cold_wcs
     - 29.45 e-
     - <= 60
     - met
   * - inl
     - ss_3v6_cold_wcs
     - 0.06246 %
     - <= 0.5
     - met
   * - power
     - ss_3v6_cold_wcs
     - 1.73 mW
     - <= 2
     - printed (the row holds at typ only)
   * - enc_stretch
     - ss_3v6_cold_wcs
     - 29.45 e-
     - <= 35
     - printed (the row holds at typ only) (stretch)
   * - inl_stretch
     - ss_3v6_cold_wcs
     - 0.06246 %
     - <= 0.1
     - printed (the row holds at typ only) (stretch)
   * - stability_csa
     - ss_3v6_cold_wcs
     - 60.33 deg
     - >= 45
     - met
   * - stability_shaper
     - ss_3v6_cold_wcs
     - 85.9 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ss_3v6_cold_wcs
     - 60.33 deg
     - >= 45
     - met
   * - inl_leakage
     - ss_3v6_cold_wcs ileak=1p
     - 0.02985 %
     - <= 0.5
     - met
   * - inl_leakage
     - ss_3v6_cold_wcs ileak=100p
     - 0.3167 %
     - <= 0.5
     - met
   * - servo_overshoot
     - ss_3v6_cold_wcs
     - 0.0258 %
     - <= 25
     - met
   * - gain_fast_typ
     - ss_3v6_cold_wcs tsel=1
     - 44.7 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_fast_typ
     - ss_3v6_cold_wcs tsel=1
     - 0.6665 us
     - >= 0.45, <= 0.55
     - printed (the row holds at typ only)
   * - gain_fast
     - ss_3v6_cold_wcs tsel=1
     - 44.7 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak_fast
     - ss_3v6_cold_wcs tsel=1
     - 0.6665 us
     - >= 0.275, <= 0.85
     - met
   * - enc_fast
     - ss_3v6_cold_wcs ileak=10p tsel=1
     - 24.85 e-
     - <= 60
     - met
   * - enc_fast
     - ss_3v6_cold_wcs ileak=100p tsel=1
     - 42.9 e-
     - <= 60
     - met
   * - inl_fast
     - ss_3v6_cold_wcs ileak=1p tsel=1
     - 0.01405 %
     - <= 0.5
     - met
   * - inl_fast
     - ss_3v6_cold_wcs ileak=100p tsel=1
     - 0.1379 %
     - <= 0.5
     - met
   * - stability_shaper_fast
     - ss_3v6_cold_wcs tsel=1
     - 94.89 deg
     - >= 45
     - met
   * - range_switch
     - ss_3v6_cold_wcs ileak=10p
     - 0 us
     - <= 20
     - met
   * - range_switch
     - ss_3v6_cold_wcs ileak=100p
     - 0 us
     - <= 20
     - met
   * - psrr
     - ss_3v6_cold_wcs
     - 0.2476 
     - <= 1
     - printed (the row holds at typ only)
   * - psrr_corners
     - ss_3v6_cold_wcs
     - 0.2476 
     - <= 1
     - met (stretch)
   * - margins.bias_dist_margin_mv
     - ss_3v6_cold_wcs (schematic)
     - 173.6 mV
     - >= 100
     - met
   * - margins.csa_core_margin_mv
     - ss_3v6_cold_wcs (schematic)
     - 100.7 mV
     - 
     - printed
   * - margins.replica_offset_mv
     - ss_3v6_cold_wcs (schematic)
     - 1.341 mV
     - 
     - printed

ss_3v0_cold_bcs
---------------

ss, 3.0 V, -20 C, bcs passives.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Limit
     - Status
   * - gain_typ
     - ss_3v0_cold_bcs
     - 54.58 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_typ
     - ss_3v0_cold_bcs
     - 0.7752 us
     - >= 0.9, <= 1.1
     - printed (the row holds at typ only)
   * - gain
     - ss_3v0_cold_bcs
     - 54.58 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ss_3v0_cold_bcs
     - 0.7752 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ss_3v0_cold_bcs
     - 24.71 e-
     - <= 60
     - met
   * - inl
     - ss_3v0_cold_bcs
     - 0.04458 %
     - <= 0.5
     - met
   * - power
     - ss_3v0_cold_bcs
     - 1.436 mW
     - <= 2
     - printed (the row holds at typ only)
   * - enc_stretch
     - ss_3v0_cold_bcs
     - 24.71 e-
     - <= 35
     - printed (the row holds at typ only) (stretch)
   * - inl_stretch
     - ss_3v0_cold_bcs
     - 0.04458 %
     - <= 0.1
     - printed (the row holds at typ only) (stretch)
   * - stability_csa
     - ss_3v0_cold_bcs
     - 54.75 deg
     - >= 45
     - met
   * - stability_shaper
     - ss_3v0_cold_bcs
     - 77.99 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ss_3v0_cold_bcs
     - 54.75 deg
     - >= 45
     - met
   * - inl_leakage
     - ss_3v0_cold_bcs ileak=1p
     - 0.01842 %
     - <= 0.5
     - met
   * - inl_leakage
     - ss_3v0_cold_bcs ileak=100p
     - 0.2558 %
     - <= 0.5
     - met
   * - servo_overshoot
     - ss_3v0_cold_bcs
     - 0.03558 %
     - <= 25
     - met
   * - gain_fast_typ
     - ss_3v0_cold_bcs tsel=1
     - 51.94 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_fast_typ
     - ss_3v0_cold_bcs tsel=1
     - 0.3935 us
     - >= 0.45, <= 0.55
     - printed (the row holds at typ only)
   * - gain_fast
     - ss_3v0_cold_bcs tsel=1
     - 51.94 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak_fast
     - ss_3v0_cold_bcs tsel=1
     - 0.3935 us
     - >= 0.275, <= 0.85
     - met
   * - enc_fast
     - ss_3v0_cold_bcs ileak=10p tsel=1
     - 24.55 e-
     - <= 60
     - met
   * - enc_fast
     - ss_3v0_cold_bcs ileak=100p tsel=1
     - 34.95 e-
     - <= 60
     - met
   * - inl_fast
     - ss_3v0_cold_bcs ileak=1p tsel=1
     - 0.01607 %
     - <= 0.5
     - met
   * - inl_fast
     - ss_3v0_cold_bcs ileak=100p tsel=1
     - 0.12 %
     - <= 0.5
     - met
   * - stability_shaper_fast
     - ss_3v0_cold_bcs tsel=1
     - 91.5 deg
     - >= 45
     - met
   * - range_switch
     - ss_3v0_cold_bcs ileak=10p
     - 0 us
     - <= 20
     - met
   * - range_switch
     - ss_3v0_cold_bcs ileak=100p
     - 0 us
     - <= 20
     - met
   * - psrr
     - ss_3v0_cold_bcs
     - 0.2415 
     - <= 1
     - printed (the row holds at typ only)
   * - psrr_corners
     - ss_3v0_cold_bcs
     - 0.2415 
     - <= 1
     - met (stretch)
   * - margins.bias_dist_margin_mv
     - ss_3v0_cold_bcs (schematic)
     - 173.5 mV
     - >= 100
     - met
   * - margins.csa_core_margin_mv
     - ss_3v0_cold_bcs (schematic)
     - 91.99 mV
     - 
     - printed
   * - margins.replica_offset_mv
     - ss_3v0_cold_bcs (schematic)
     - -1.035 mV
     - 
     - printed

ff_3v6_hot_wcs
--------------

ff, 3.6 V, 70 C, wcs passives.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Limit
     - Status
   * - gain_typ
     - ff_3v6_hot_wcs
     - 45.79 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_typ
     - ff_3v6_hot_wcs
     - 1.244 us
     - >= 0.9, <= 1.1
     - printed (the row holds at typ only)
   * - gain
     - ff_3v6_hot_wcs
     - 45.79 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ff_3v6_hot_wcs
     - 1.244 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ff_3v6_hot_wcs
     - 30.11 e-
     - <= 60
     - met
   * - inl
     - ff_3v6_hot_wcs
     - 0.02442 %
     - <= 0.5
     - met
   * - power
     - ff_3v6_hot_wcs
     - 1.747 mW
     - <= 2
     - printed (the row holds at typ only)
   * - enc_stretch
     - ff_3v6_hot_wcs
     - 30.11 e-
     - <= 35
     - printed (the row holds at typ only) (stretch)
   * - inl_stretch
     - ff_3v6_hot_wcs
     - 0.02442 %
     - <= 0.1
     - printed (the row holds at typ only) (stretch)
   * - stability_csa
     - ff_3v6_hot_wcs
     - 67.34 deg
     - >= 45
     - met
   * - stability_shaper
     - ff_3v6_hot_wcs
     - 81.72 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ff_3v6_hot_wcs
     - 67.34 deg
     - >= 45
     - met
   * - inl_leakage
     - ff_3v6_hot_wcs ileak=1p
     - 0.01157 %
     - <= 0.5
     - met
   * - inl_leakage
     - ff_3v6_hot_wcs ileak=100p
     - 0.1366 %
     - <= 0.5
     - met
   * - servo_overshoot
     - ff_3v6_hot_wcs
     - 0.08798 %
     - <= 25
     - met
   * - gain_fast_typ
     - ff_3v6_hot_wcs tsel=1
     - 43.83 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_fast_typ
     - ff_3v6_hot_wcs tsel=1
     - 0.6073 us
     - >= 0.45, <= 0.55
     - printed (the row holds at typ only)
   * - gain_fast
     - ff_3v6_hot_wcs tsel=1
     - 43.83 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak_fast
     - ff_3v6_hot_wcs tsel=1
     - 0.6073 us
     - >= 0.275, <= 0.85
     - met
   * - enc_fast
     - ff_3v6_hot_wcs ileak=10p tsel=1
     - 28.06 e-
     - <= 60
     - met
   * - enc_fast
     - ff_3v6_hot_wcs ileak=100p tsel=1
     - 42.43 e-
     - <= 60
     - met
   * - inl_fast
     - ff_3v6_hot_wcs ileak=1p tsel=1
     - 0.01261 %
     - <= 0.5
     - met
   * - inl_fast
     - ff_3v6_hot_wcs ileak=100p tsel=1
     - 0.07092 %
     - <= 0.5
     - met
   * - stability_shaper_fast
     - ff_3v6_hot_wcs tsel=1
     - 94.44 deg
     - >= 45
     - met
   * - range_switch
     - ff_3v6_hot_wcs ileak=10p
     - 0 us
     - <= 20
     - met
   * - range_switch
     - ff_3v6_hot_wcs ileak=100p
     - 0 us
     - <= 20
     - met
   * - psrr
     - ff_3v6_hot_wcs
     - 0.2035 
     - <= 1
     - printed (the row holds at typ only)
   * - psrr_corners
     - ff_3v6_hot_wcs
     - 0.2035 
     - <= 1
     - met (stretch)
   * - margins.bias_dist_margin_mv
     - ff_3v6_hot_wcs (schematic)
     - 140.5 mV
     - >= 100
     - met
   * - margins.csa_core_margin_mv
     - ff_3v6_hot_wcs (schematic)
     - 163.7 mV
     - 
     - printed
   * - margins.replica_offset_mv
     - ff_3v6_hot_wcs (schematic)
     - 1.383 mV
     - 
     - printed

ss_3v0_hot_bcs
--------------

ss, 3.0 V, 70 C, bcs passives.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Limit
     - Status
   * - gain_typ
     - ss_3v0_hot_bcs
     - 53.99 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_typ
     - ss_3v0_hot_bcs
     - 0.6934 us
     - >= 0.9, <= 1.1
     - printed (the row holds at typ only)
   * - gain
     - ss_3v0_hot_bcs
     - 53.99 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ss_3v0_hot_bcs
     - 0.6934 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ss_3v0_hot_bcs
     - 27.74 e-
     - <= 60
     - met
   * - inl
     - ss_3v0_hot_bcs
     - 0.01848 %
     - <= 0.5
     - met
   * - decay
     - ss_3v0_hot_bcs
     - 133.3 us
     - >= 30, <= 300
     - met
   * - wakeup
     - ss_3v0_hot_bcs
     - 43.02 us
     - <= 50
     - met
   * - power
     - ss_3v0_hot_bcs
     - 1.445 mW
     - <= 2
     - printed (the row holds at typ only)
   * - enc_stretch
     - ss_3v0_hot_bcs
     - 27.74 e-
     - <= 35
     - printed (the row holds at typ only) (stretch)
   * - inl_stretch
     - ss_3v0_hot_bcs
     - 0.01848 %
     - <= 0.1
     - printed (the row holds at typ only) (stretch)
   * - stability_csa
     - ss_3v0_hot_bcs
     - 59.74 deg
     - >= 45
     - met
   * - stability_shaper
     - ss_3v0_hot_bcs
     - 79.31 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ss_3v0_hot_bcs
     - 59.74 deg
     - >= 45
     - met
   * - inl_leakage
     - ss_3v0_hot_bcs ileak=1p
     - 0.007522 %
     - <= 0.5
     - met
   * - inl_leakage
     - ss_3v0_hot_bcs ileak=100p
     - 0.1078 %
     - <= 0.5
     - met
   * - wakeup_leakage
     - ss_3v0_hot_bcs ileak=10p
     - 43.02 us
     - <= 50
     - met
   * - servo_overshoot
     - ss_3v0_hot_bcs
     - 0.1334 %
     - <= 25
     - met
   * - wakeup_after_ready_leakage
     - ss_3v0_hot_bcs ileak=10p
     - 2.46 mV
     - <= 5
     - met
   * - gain_fast_typ
     - ss_3v0_hot_bcs tsel=1
     - 50.03 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_fast_typ
     - ss_3v0_hot_bcs tsel=1
     - 0.3817 us
     - >= 0.45, <= 0.55
     - printed (the row holds at typ only)
   * - gain_fast
     - ss_3v0_hot_bcs tsel=1
     - 50.03 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak_fast
     - ss_3v0_hot_bcs tsel=1
     - 0.3817 us
     - >= 0.275, <= 0.85
     - met
   * - enc_fast
     - ss_3v0_hot_bcs ileak=10p tsel=1
     - 30.04 e-
     - <= 60
     - met
   * - enc_fast
     - ss_3v0_hot_bcs ileak=100p tsel=1
     - 37.94 e-
     - <= 60
     - met
   * - inl_fast
     - ss_3v0_hot_bcs ileak=1p tsel=1
     - 0.02943 %
     - <= 0.5
     - met
   * - inl_fast
     - ss_3v0_hot_bcs ileak=100p tsel=1
     - 0.0812 %
     - <= 0.5
     - met
   * - stability_shaper_fast
     - ss_3v0_hot_bcs tsel=1
     - 86.17 deg
     - >= 45
     - met
   * - range_switch
     - ss_3v0_hot_bcs ileak=10p
     - 0 us
     - <= 20
     - met
   * - range_switch
     - ss_3v0_hot_bcs ileak=100p
     - 0 us
     - <= 20
     - met
   * - psrr
     - ss_3v0_hot_bcs
     - 0.2471 
     - <= 1
     - printed (the row holds at typ only)
   * - psrr_corners
     - ss_3v0_hot_bcs
     - 0.2471 
     - <= 1
     - met (stretch)
   * - margins.bias_dist_margin_mv
     - ss_3v0_hot_bcs (schematic)
     - 168.1 mV
     - >= 100
     - met
   * - margins.csa_core_margin_mv
     - ss_3v0_hot_bcs (schematic)
     - 150.6 mV
     - 
     - printed
   * - margins.replica_offset_mv
     - ss_3v0_hot_bcs (schematic)
     - -2.399 mV
     - 
     - printed

ff_3v6_cold_wcs
---------------

ff, 3.6 V, -20 C, wcs passives.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Limit
     - Status
   * - gain_typ
     - ff_3v6_cold_wcs
     - 45.98 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_typ
     - ff_3v6_cold_wcs
     - 1.434 us
     - >= 0.9, <= 1.1
     - printed (the row holds at typ only)
   * - gain
     - ff_3v6_cold_wcs
     - 45.98 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ff_3v6_cold_wcs
     - 1.434 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ff_3v6_cold_wcs
     - 29.45 e-
     - <= 60
     - met
   * - inl
     - ff_3v6_cold_wcs
     - 0.06342 %
     - <= 0.5
     - met
   * - decay
     - ff_3v6_cold_wcs
     - 104.7 us
     - >= 30, <= 300
     - met
   * - wakeup
     - ff_3v6_cold_wcs
     - 43.02 us
     - <= 50
     - met
   * - power
     - ff_3v6_cold_wcs
     - 1.739 mW
     - <= 2
     - printed (the row holds at typ only)
   * - enc_stretch
     - ff_3v6_cold_wcs
     - 29.45 e-
     - <= 35
     - printed (the row holds at typ only) (stretch)
   * - inl_stretch
     - ff_3v6_cold_wcs
     - 0.06342 %
     - <= 0.1
     - printed (the row holds at typ only) (stretch)
   * - stability_csa
     - ff_3v6_cold_wcs
     - 65.91 deg
     - >= 45
     - met
   * - stability_shaper
     - ff_3v6_cold_wcs
     - 87.13 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ff_3v6_cold_wcs
     - 65.91 deg
     - >= 45
     - met
   * - inl_leakage
     - ff_3v6_cold_wcs ileak=1p
     - 0.03145 %
     - <= 0.5
     - met
   * - inl_leakage
     - ff_3v6_cold_wcs ileak=100p
     - 0.3152 %
     - <= 0.5
     - met
   * - wakeup_leakage
     - ff_3v6_cold_wcs ileak=10p
     - 43.02 us
     - <= 50
     - met
   * - wakeup_after_ready
     - ff_3v6_cold_wcs
     - 1.642 mV
     - <= 5
     - met
   * - servo_overshoot
     - ff_3v6_cold_wcs
     - 0.01702 %
     - <= 25
     - met
   * - wakeup_after_ready_leakage
     - ff_3v6_cold_wcs ileak=10p
     - 3.301 mV
     - <= 5
     - met
   * - gain_fast_typ
     - ff_3v6_cold_wcs tsel=1
     - 44.84 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_fast_typ
     - ff_3v6_cold_wcs tsel=1
     - 0.6595 us
     - >= 0.45, <= 0.55
     - printed (the row holds at typ only)
   * - gain_fast
     - ff_3v6_cold_wcs tsel=1
     - 44.84 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak_fast
     - ff_3v6_cold_wcs tsel=1
     - 0.6595 us
     - >= 0.275, <= 0.85
     - met
   * - enc_fast
     - ff_3v6_cold_wcs ileak=10p tsel=1
     - 24.63 e-
     - <= 60
     - met
   * - enc_fast
     - ff_3v6_cold_wcs ileak=100p tsel=1
     - 42.76 e-
     - <= 60
     - met
   * - inl_fast
     - ff_3v6_cold_wcs ileak=1p tsel=1
     - 0.01491 %
     - <= 0.5
     - met
   * - inl_fast
     - ff_3v6_cold_wcs ileak=100p tsel=1
     - 0.137 %
     - <= 0.5
     - met
   * - stability_shaper_fast
     - ff_3v6_cold_wcs tsel=1
     - 95.71 deg
     - >= 45
     - met
   * - range_switch
     - ff_3v6_cold_wcs ileak=10p
     - 0 us
     - <= 20
     - met
   * - range_switch
     - ff_3v6_cold_wcs ileak=100p
     - 0 us
     - <= 20
     - met
   * - psrr
     - ff_3v6_cold_wcs
     - 0.2988 
     - <= 1
     - printed (the row holds at typ only)
   * - psrr_corners
     - ff_3v6_cold_wcs
     - 0.2988 
     - <= 1
     - met (stretch)
   * - margins.bias_dist_margin_mv
     - ff_3v6_cold_wcs (schematic)
     - 159.6 mV
     - >= 100
     - met
   * - margins.csa_core_margin_mv
     - ff_3v6_cold_wcs (schematic)
     - 109.5 mV
     - 
     - printed
   * - margins.replica_offset_mv
     - ff_3v6_cold_wcs (schematic)
     - 2.244 mV
     - 
     - printed

ss_3v0_cold_rwcs_cbcs
---------------------

ss, 3.0 V, -20 C, rhigh at wcs and cap_cmim at bcs.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Limit
     - Status
   * - gain_typ
     - ss_3v0_cold_rwcs_cbcs
     - 54.96 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_typ
     - ss_3v0_cold_rwcs_cbcs
     - 1.187 us
     - >= 0.9, <= 1.1
     - printed (the row holds at typ only)
   * - gain
     - ss_3v0_cold_rwcs_cbcs
     - 54.96 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ss_3v0_cold_rwcs_cbcs
     - 1.187 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ss_3v0_cold_rwcs_cbcs
     - 27.12 e-
     - <= 60
     - met
   * - inl
     - ss_3v0_cold_rwcs_cbcs
     - 0.07331 %
     - <= 0.5
     - met
   * - power
     - ss_3v0_cold_rwcs_cbcs
     - 1.431 mW
     - <= 2
     - printed (the row holds at typ only)
   * - enc_stretch
     - ss_3v0_cold_rwcs_cbcs
     - 27.12 e-
     - <= 35
     - printed (the row holds at typ only) (stretch)
   * - inl_stretch
     - ss_3v0_cold_rwcs_cbcs
     - 0.07331 %
     - <= 0.1
     - printed (the row holds at typ only) (stretch)
   * - stability_csa
     - ss_3v0_cold_rwcs_cbcs
     - 54.63 deg
     - >= 45
     - met
   * - stability_shaper
     - ss_3v0_cold_rwcs_cbcs
     - 84.99 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ss_3v0_cold_rwcs_cbcs
     - 54.63 deg
     - >= 45
     - met
   * - inl_leakage
     - ss_3v0_cold_rwcs_cbcs ileak=1p
     - 0.03103 %
     - <= 0.5
     - met
   * - inl_leakage
     - ss_3v0_cold_rwcs_cbcs ileak=100p
     - 0.3939 %
     - <= 0.5
     - met
   * - servo_overshoot
     - ss_3v0_cold_rwcs_cbcs
     - 0.02867 %
     - <= 25
     - met
   * - gain_fast_typ
     - ss_3v0_cold_rwcs_cbcs tsel=1
     - 53.46 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_fast_typ
     - ss_3v0_cold_rwcs_cbcs tsel=1
     - 0.5534 us
     - >= 0.45, <= 0.55
     - printed (the row holds at typ only)
   * - gain_fast
     - ss_3v0_cold_rwcs_cbcs tsel=1
     - 53.46 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak_fast
     - ss_3v0_cold_rwcs_cbcs tsel=1
     - 0.5534 us
     - >= 0.275, <= 0.85
     - met
   * - enc_fast
     - ss_3v0_cold_rwcs_cbcs ileak=10p tsel=1
     - 23.95 e-
     - <= 60
     - met
   * - enc_fast
     - ss_3v0_cold_rwcs_cbcs ileak=100p tsel=1
     - 39.56 e-
     - <= 60
     - met
   * - inl_fast
     - ss_3v0_cold_rwcs_cbcs ileak=1p tsel=1
     - 0.008518 %
     - <= 0.5
     - met
   * - inl_fast
     - ss_3v0_cold_rwcs_cbcs ileak=100p tsel=1
     - 0.1653 %
     - <= 0.5
     - met
   * - stability_shaper_fast
     - ss_3v0_cold_rwcs_cbcs tsel=1
     - 93.99 deg
     - >= 45
     - met
   * - range_switch
     - ss_3v0_cold_rwcs_cbcs ileak=10p
     - 0 us
     - <= 20
     - met
   * - range_switch
     - ss_3v0_cold_rwcs_cbcs ileak=100p
     - 0 us
     - <= 20
     - met
   * - psrr
     - ss_3v0_cold_rwcs_cbcs
     - 0.2178 
     - <= 1
     - printed (the row holds at typ only)
   * - psrr_corners
     - ss_3v0_cold_rwcs_cbcs
     - 0.2178 
     - <= 1
     - met (stretch)
   * - margins.bias_dist_margin_mv
     - ss_3v0_cold_rwcs_cbcs (schematic)
     - 173.5 mV
     - >= 100
     - met
   * - margins.csa_core_margin_mv
     - ss_3v0_cold_rwcs_cbcs (schematic)
     - 91.98 mV
     - 
     - printed
   * - margins.replica_offset_mv
     - ss_3v0_cold_rwcs_cbcs (schematic)
     - -0.9037 mV
     - 
     - printed

Misses
------

None.
