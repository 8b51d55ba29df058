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
     - 49.71 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_typ
     - ff_3v0_hot_bcs
     - 0.6802 us
     - >= 0.9, <= 1.1
     - printed (the row holds at typ only)
   * - gain
     - ff_3v0_hot_bcs
     - 49.71 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ff_3v0_hot_bcs
     - 0.6802 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ff_3v0_hot_bcs
     - 27.71 e-
     - <= 60
     - met
   * - inl
     - ff_3v0_hot_bcs
     - 0.01909 %
     - <= 0.5
     - met
   * - power
     - ff_3v0_hot_bcs
     - 1.452 mW
     - <= 2
     - printed (the row holds at typ only)
   * - enc_stretch
     - ff_3v0_hot_bcs
     - 27.71 e-
     - <= 35
     - printed (the row holds at typ only) (stretch)
   * - inl_stretch
     - ff_3v0_hot_bcs
     - 0.01909 %
     - <= 0.1
     - printed (the row holds at typ only) (stretch)
   * - stability_csa
     - ff_3v0_hot_bcs
     - 65.48 deg
     - >= 45
     - met
   * - stability_shaper
     - ff_3v0_hot_bcs
     - 78.1 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ff_3v0_hot_bcs
     - 65.48 deg
     - >= 45
     - met
   * - inl_leakage
     - ff_3v0_hot_bcs ileak=1p
     - 0.009114 %
     - <= 0.5
     - met
   * - inl_leakage
     - ff_3v0_hot_bcs ileak=100p
     - 0.112 %
     - <= 0.5
     - met
   * - servo_overshoot
     - ff_3v0_hot_bcs
     - 0.09741 %
     - <= 25
     - met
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
     - 42.15 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_typ
     - ss_3v6_cold_wcs
     - 1.433 us
     - >= 0.9, <= 1.1
     - printed (the row holds at typ only)
   * - gain
     - ss_3v6_cold_wcs
     - 42.15 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ss_3v6_cold_wcs
     - 1.433 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ss_3v6_cold_wcs
     - 29.64 e-
     - <= 60
     - met
   * - inl
     - ss_3v6_cold_wcs
     - 0.06206 %
     - <= 0.5
     - met
   * - power
     - ss_3v6_cold_wcs
     - 1.73 mW
     - <= 2
     - printed (the row holds at typ only)
   * - enc_stretch
     - ss_3v6_cold_wcs
     - 29.64 e-
     - <= 35
     - printed (the row holds at typ only) (stretch)
   * - inl_stretch
     - ss_3v6_cold_wcs
     - 0.06206 %
     - <= 0.1
     - printed (the row holds at typ only) (stretch)
   * - stability_csa
     - ss_3v6_cold_wcs
     - 60.45 deg
     - >= 45
     - met
   * - stability_shaper
     - ss_3v6_cold_wcs
     - 85.43 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ss_3v6_cold_wcs
     - 60.45 deg
     - >= 45
     - met
   * - inl_leakage
     - ss_3v6_cold_wcs ileak=1p
     - 0.02959 %
     - <= 0.5
     - met
   * - inl_leakage
     - ss_3v6_cold_wcs ileak=100p
     - 0.3146 %
     - <= 0.5
     - met
   * - servo_overshoot
     - ss_3v6_cold_wcs
     - 0.02454 %
     - <= 25
     - met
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
     - 50.12 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_typ
     - ss_3v0_cold_bcs
     - 0.7689 us
     - >= 0.9, <= 1.1
     - printed (the row holds at typ only)
   * - gain
     - ss_3v0_cold_bcs
     - 50.12 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ss_3v0_cold_bcs
     - 0.7689 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ss_3v0_cold_bcs
     - 24.93 e-
     - <= 60
     - met
   * - inl
     - ss_3v0_cold_bcs
     - 0.04404 %
     - <= 0.5
     - met
   * - power
     - ss_3v0_cold_bcs
     - 1.436 mW
     - <= 2
     - printed (the row holds at typ only)
   * - enc_stretch
     - ss_3v0_cold_bcs
     - 24.93 e-
     - <= 35
     - printed (the row holds at typ only) (stretch)
   * - inl_stretch
     - ss_3v0_cold_bcs
     - 0.04404 %
     - <= 0.1
     - printed (the row holds at typ only) (stretch)
   * - stability_csa
     - ss_3v0_cold_bcs
     - 54.87 deg
     - >= 45
     - met
   * - stability_shaper
     - ss_3v0_cold_bcs
     - 77.06 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ss_3v0_cold_bcs
     - 54.87 deg
     - >= 45
     - met
   * - inl_leakage
     - ss_3v0_cold_bcs ileak=1p
     - 0.01795 %
     - <= 0.5
     - met
   * - inl_leakage
     - ss_3v0_cold_bcs ileak=100p
     - 0.2529 %
     - <= 0.5
     - met
   * - servo_overshoot
     - ss_3v0_cold_bcs
     - 0.0341 %
     - <= 25
     - met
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
     - 42.03 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_typ
     - ff_3v6_hot_wcs
     - 1.235 us
     - >= 0.9, <= 1.1
     - printed (the row holds at typ only)
   * - gain
     - ff_3v6_hot_wcs
     - 42.03 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ff_3v6_hot_wcs
     - 1.235 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ff_3v6_hot_wcs
     - 30.37 e-
     - <= 60
     - met
   * - inl
     - ff_3v6_hot_wcs
     - 0.02411 %
     - <= 0.5
     - met
   * - power
     - ff_3v6_hot_wcs
     - 1.747 mW
     - <= 2
     - printed (the row holds at typ only)
   * - enc_stretch
     - ff_3v6_hot_wcs
     - 30.37 e-
     - <= 35
     - printed (the row holds at typ only) (stretch)
   * - inl_stretch
     - ff_3v6_hot_wcs
     - 0.02411 %
     - <= 0.1
     - printed (the row holds at typ only) (stretch)
   * - stability_csa
     - ff_3v6_hot_wcs
     - 67.47 deg
     - >= 45
     - met
   * - stability_shaper
     - ff_3v6_hot_wcs
     - 80.95 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ff_3v6_hot_wcs
     - 67.47 deg
     - >= 45
     - met
   * - inl_leakage
     - ff_3v6_hot_wcs ileak=1p
     - 0.01136 %
     - <= 0.5
     - met
   * - inl_leakage
     - ff_3v6_hot_wcs ileak=100p
     - 0.1354 %
     - <= 0.5
     - met
   * - servo_overshoot
     - ff_3v6_hot_wcs
     - 0.0843 %
     - <= 25
     - met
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
     - 1.384 mV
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
     - 49.62 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_typ
     - ss_3v0_hot_bcs
     - 0.686 us
     - >= 0.9, <= 1.1
     - printed (the row holds at typ only)
   * - gain
     - ss_3v0_hot_bcs
     - 49.62 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ss_3v0_hot_bcs
     - 0.686 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ss_3v0_hot_bcs
     - 28.06 e-
     - <= 60
     - met
   * - inl
     - ss_3v0_hot_bcs
     - 0.01779 %
     - <= 0.5
     - met
   * - decay
     - ss_3v0_hot_bcs
     - 136.9 us
     - >= 30, <= 300
     - met
   * - wakeup
     - ss_3v0_hot_bcs
     - 40.02 us
     - <= 50
     - met
   * - power
     - ss_3v0_hot_bcs
     - 1.445 mW
     - <= 2
     - printed (the row holds at typ only)
   * - enc_stretch
     - ss_3v0_hot_bcs
     - 28.06 e-
     - <= 35
     - printed (the row holds at typ only) (stretch)
   * - inl_stretch
     - ss_3v0_hot_bcs
     - 0.01779 %
     - <= 0.1
     - printed (the row holds at typ only) (stretch)
   * - stability_csa
     - ss_3v0_hot_bcs
     - 59.87 deg
     - >= 45
     - met
   * - stability_shaper
     - ss_3v0_hot_bcs
     - 77.87 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ss_3v0_hot_bcs
     - 59.87 deg
     - >= 45
     - met
   * - inl_leakage
     - ss_3v0_hot_bcs ileak=1p
     - 0.006903 %
     - <= 0.5
     - met
   * - inl_leakage
     - ss_3v0_hot_bcs ileak=100p
     - 0.1057 %
     - <= 0.5
     - met
   * - wakeup_leakage
     - ss_3v0_hot_bcs ileak=10p
     - 40.02 us
     - <= 50
     - met
   * - servo_overshoot
     - ss_3v0_hot_bcs
     - 0.1287 %
     - <= 25
     - met
   * - wakeup_after_ready_leakage
     - ss_3v0_hot_bcs ileak=10p
     - 2.444 mV
     - <= 5
     - met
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
     - 42.18 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_typ
     - ff_3v6_cold_wcs
     - 1.427 us
     - >= 0.9, <= 1.1
     - printed (the row holds at typ only)
   * - gain
     - ff_3v6_cold_wcs
     - 42.18 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ff_3v6_cold_wcs
     - 1.427 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ff_3v6_cold_wcs
     - 29.63 e-
     - <= 60
     - met
   * - inl
     - ff_3v6_cold_wcs
     - 0.06307 %
     - <= 0.5
     - met
   * - decay
     - ff_3v6_cold_wcs
     - 102.9 us
     - >= 30, <= 300
     - met
   * - wakeup
     - ff_3v6_cold_wcs
     - 40.02 us
     - <= 50
     - met
   * - power
     - ff_3v6_cold_wcs
     - 1.739 mW
     - <= 2
     - printed (the row holds at typ only)
   * - enc_stretch
     - ff_3v6_cold_wcs
     - 29.63 e-
     - <= 35
     - printed (the row holds at typ only) (stretch)
   * - inl_stretch
     - ff_3v6_cold_wcs
     - 0.06307 %
     - <= 0.1
     - printed (the row holds at typ only) (stretch)
   * - stability_csa
     - ff_3v6_cold_wcs
     - 66.04 deg
     - >= 45
     - met
   * - stability_shaper
     - ff_3v6_cold_wcs
     - 86.69 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ff_3v6_cold_wcs
     - 66.04 deg
     - >= 45
     - met
   * - inl_leakage
     - ff_3v6_cold_wcs ileak=1p
     - 0.03114 %
     - <= 0.5
     - met
   * - inl_leakage
     - ff_3v6_cold_wcs ileak=100p
     - 0.3131 %
     - <= 0.5
     - met
   * - wakeup_leakage
     - ff_3v6_cold_wcs ileak=10p
     - 40.02 us
     - <= 50
     - met
   * - wakeup_after_ready
     - ff_3v6_cold_wcs
     - 1.742 mV
     - <= 5
     - met
   * - servo_overshoot
     - ff_3v6_cold_wcs
     - 0.01617 %
     - <= 25
     - met
   * - wakeup_after_ready_leakage
     - ff_3v6_cold_wcs ileak=10p
     - 3.226 mV
     - <= 5
     - met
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
     - 50.43 mV/fC
     - >= 45, <= 55
     - printed (the row holds at typ only)
   * - tpeak_typ
     - ss_3v0_cold_rwcs_cbcs
     - 1.18 us
     - >= 0.9, <= 1.1
     - printed (the row holds at typ only)
   * - gain
     - ss_3v0_cold_rwcs_cbcs
     - 50.43 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ss_3v0_cold_rwcs_cbcs
     - 1.18 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ss_3v0_cold_rwcs_cbcs
     - 27.29 e-
     - <= 60
     - met
   * - inl
     - ss_3v0_cold_rwcs_cbcs
     - 0.07226 %
     - <= 0.5
     - met
   * - power
     - ss_3v0_cold_rwcs_cbcs
     - 1.431 mW
     - <= 2
     - printed (the row holds at typ only)
   * - enc_stretch
     - ss_3v0_cold_rwcs_cbcs
     - 27.29 e-
     - <= 35
     - printed (the row holds at typ only) (stretch)
   * - inl_stretch
     - ss_3v0_cold_rwcs_cbcs
     - 0.07226 %
     - <= 0.1
     - printed (the row holds at typ only) (stretch)
   * - stability_csa
     - ss_3v0_cold_rwcs_cbcs
     - 54.75 deg
     - >= 45
     - met
   * - stability_shaper
     - ss_3v0_cold_rwcs_cbcs
     - 84.52 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ss_3v0_cold_rwcs_cbcs
     - 54.75 deg
     - >= 45
     - met
   * - inl_leakage
     - ss_3v0_cold_rwcs_cbcs ileak=1p
     - 0.03071 %
     - <= 0.5
     - met
   * - inl_leakage
     - ss_3v0_cold_rwcs_cbcs ileak=100p
     - 0.3902 %
     - <= 0.5
     - met
   * - servo_overshoot
     - ss_3v0_cold_rwcs_cbcs
     - 0.02701 %
     - <= 25
     - met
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
     - -0.9036 mV
     - 
     - printed

Misses
------

None.
