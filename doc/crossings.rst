Crossings
=========

Each block's shortest bench was run once at the six crossings of the specification's ranges, and
at one more with the passives at opposite corners, by ``make crossings`` (``scripts/crossings.py``,
which also wrote this file), with csa_core extracted from its layout and every other block
schematic. Decay and wake-up ran at the two crossings named in the script. Every figure is held
to the limit of the row that names it at the locked corners. The margins, from the schematic
because they name devices, are the least saturation margin (vds - vdss) among the bias and core
devices that must stay saturated, and the replica offset in - vrep.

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
     - 49.75 mV/fC
     - >= 45, <= 55
     - met
   * - tpeak_typ
     - ff_3v0_hot_bcs
     - 0.6779 us
     - >= 0.9, <= 1.1
     - missed
   * - gain
     - ff_3v0_hot_bcs
     - 49.75 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ff_3v0_hot_bcs
     - 0.6779 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ff_3v0_hot_bcs
     - 26.73 e-
     - <= 60
     - met
   * - inl
     - ff_3v0_hot_bcs
     - 0.01931 %
     - <= 0.5
     - met
   * - power
     - ff_3v0_hot_bcs
     - 1.452 mW
     - <= 2
     - met
   * - enc_stretch
     - ff_3v0_hot_bcs
     - 26.73 e-
     - <= 35
     - met (stretch)
   * - inl_stretch
     - ff_3v0_hot_bcs
     - 0.01931 %
     - <= 0.1
     - met (stretch)
   * - stability_csa
     - ff_3v0_hot_bcs
     - 68.63 deg
     - >= 45
     - met
   * - stability_shaper
     - ff_3v0_hot_bcs
     - 78.11 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ff_3v0_hot_bcs
     - 68.63 deg
     - >= 45
     - met
   * - inl_leakage
     - ff_3v0_hot_bcs ileak=1p
     - 0.009199 %
     - <= 0.5
     - met
   * - inl_leakage
     - ff_3v0_hot_bcs ileak=100p
     - 0.1124 %
     - <= 0.5
     - met
   * - servo_overshoot
     - ff_3v0_hot_bcs
     - 0.1018 %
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
     - >= 100
     - met
   * - margins.replica_offset_mv
     - ff_3v0_hot_bcs (schematic)
     - -1.228 mV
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
     - 42.18 mV/fC
     - >= 45, <= 55
     - missed
   * - tpeak_typ
     - ss_3v6_cold_wcs
     - 1.432 us
     - >= 0.9, <= 1.1
     - missed
   * - gain
     - ss_3v6_cold_wcs
     - 42.18 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ss_3v6_cold_wcs
     - 1.432 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ss_3v6_cold_wcs
     - 28.95 e-
     - <= 60
     - met
   * - inl
     - ss_3v6_cold_wcs
     - 0.06099 %
     - <= 0.5
     - met
   * - power
     - ss_3v6_cold_wcs
     - 1.73 mW
     - <= 2
     - met
   * - enc_stretch
     - ss_3v6_cold_wcs
     - 28.95 e-
     - <= 35
     - met (stretch)
   * - inl_stretch
     - ss_3v6_cold_wcs
     - 0.06099 %
     - <= 0.1
     - met (stretch)
   * - stability_csa
     - ss_3v6_cold_wcs
     - 63.35 deg
     - >= 45
     - met
   * - stability_shaper
     - ss_3v6_cold_wcs
     - 85.43 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ss_3v6_cold_wcs
     - 63.35 deg
     - >= 45
     - met
   * - inl_leakage
     - ss_3v6_cold_wcs ileak=1p
     - 0.02829 %
     - <= 0.5
     - met
   * - inl_leakage
     - ss_3v6_cold_wcs ileak=100p
     - 0.3147 %
     - <= 0.5
     - met
   * - servo_overshoot
     - ss_3v6_cold_wcs
     - 0.03325 %
     - <= 25
     - met
   * - margins.bias_dist_margin_mv
     - ss_3v6_cold_wcs (schematic)
     - 173.6 mV
     - >= 100
     - met
   * - margins.csa_core_margin_mv
     - ss_3v6_cold_wcs (schematic)
     - 100.8 mV
     - >= 100
     - met
   * - margins.replica_offset_mv
     - ss_3v6_cold_wcs (schematic)
     - 1.334 mV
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
     - 50.17 mV/fC
     - >= 45, <= 55
     - met
   * - tpeak_typ
     - ss_3v0_cold_bcs
     - 0.7672 us
     - >= 0.9, <= 1.1
     - missed
   * - gain
     - ss_3v0_cold_bcs
     - 50.17 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ss_3v0_cold_bcs
     - 0.7672 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ss_3v0_cold_bcs
     - 24.1 e-
     - <= 60
     - met
   * - inl
     - ss_3v0_cold_bcs
     - 0.04314 %
     - <= 0.5
     - met
   * - power
     - ss_3v0_cold_bcs
     - 1.436 mW
     - <= 2
     - met
   * - enc_stretch
     - ss_3v0_cold_bcs
     - 24.1 e-
     - <= 35
     - met (stretch)
   * - inl_stretch
     - ss_3v0_cold_bcs
     - 0.04314 %
     - <= 0.1
     - met (stretch)
   * - stability_csa
     - ss_3v0_cold_bcs
     - 57.7 deg
     - >= 45
     - met
   * - stability_shaper
     - ss_3v0_cold_bcs
     - 77.07 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ss_3v0_cold_bcs
     - 57.7 deg
     - >= 45
     - met
   * - inl_leakage
     - ss_3v0_cold_bcs ileak=1p
     - 0.01696 %
     - <= 0.5
     - met
   * - inl_leakage
     - ss_3v0_cold_bcs ileak=100p
     - 0.2536 %
     - <= 0.5
     - met
   * - servo_overshoot
     - ss_3v0_cold_bcs
     - 0.04959 %
     - <= 25
     - met
   * - margins.bias_dist_margin_mv
     - ss_3v0_cold_bcs (schematic)
     - 173.5 mV
     - >= 100
     - met
   * - margins.csa_core_margin_mv
     - ss_3v0_cold_bcs (schematic)
     - 92.07 mV
     - >= 100
     - missed
   * - margins.replica_offset_mv
     - ss_3v0_cold_bcs (schematic)
     - -1.054 mV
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
     - 42.05 mV/fC
     - >= 45, <= 55
     - missed
   * - tpeak_typ
     - ff_3v6_hot_wcs
     - 1.233 us
     - >= 0.9, <= 1.1
     - missed
   * - gain
     - ff_3v6_hot_wcs
     - 42.05 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ff_3v6_hot_wcs
     - 1.233 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ff_3v6_hot_wcs
     - 29.68 e-
     - <= 60
     - met
   * - inl
     - ff_3v6_hot_wcs
     - 0.02433 %
     - <= 0.5
     - met
   * - power
     - ff_3v6_hot_wcs
     - 1.747 mW
     - <= 2
     - met
   * - enc_stretch
     - ff_3v6_hot_wcs
     - 29.68 e-
     - <= 35
     - met (stretch)
   * - inl_stretch
     - ff_3v6_hot_wcs
     - 0.02433 %
     - <= 0.1
     - met (stretch)
   * - stability_csa
     - ff_3v6_hot_wcs
     - 70.42 deg
     - >= 45
     - met
   * - stability_shaper
     - ff_3v6_hot_wcs
     - 80.95 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ff_3v6_hot_wcs
     - 70.42 deg
     - >= 45
     - met
   * - inl_leakage
     - ff_3v6_hot_wcs ileak=1p
     - 0.01149 %
     - <= 0.5
     - met
   * - inl_leakage
     - ff_3v6_hot_wcs ileak=100p
     - 0.1358 %
     - <= 0.5
     - met
   * - servo_overshoot
     - ff_3v6_hot_wcs
     - 0.08124 %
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
     - >= 100
     - met
   * - margins.replica_offset_mv
     - ff_3v6_hot_wcs (schematic)
     - 1.385 mV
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
     - 49.67 mV/fC
     - >= 45, <= 55
     - met
   * - tpeak_typ
     - ss_3v0_hot_bcs
     - 0.6836 us
     - >= 0.9, <= 1.1
     - missed
   * - gain
     - ss_3v0_hot_bcs
     - 49.67 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ss_3v0_hot_bcs
     - 0.6836 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ss_3v0_hot_bcs
     - 27.02 e-
     - <= 60
     - met
   * - inl
     - ss_3v0_hot_bcs
     - 0.01788 %
     - <= 0.5
     - met
   * - decay
     - ss_3v0_hot_bcs
     - 134.1 us
     - >= 30, <= 300
     - met
   * - wakeup
     - ss_3v0_hot_bcs
     - 39.52 us
     - <= 50
     - met
   * - power
     - ss_3v0_hot_bcs
     - 1.445 mW
     - <= 2
     - met
   * - enc_stretch
     - ss_3v0_hot_bcs
     - 27.02 e-
     - <= 35
     - met (stretch)
   * - inl_stretch
     - ss_3v0_hot_bcs
     - 0.01788 %
     - <= 0.1
     - met (stretch)
   * - stability_csa
     - ss_3v0_hot_bcs
     - 62.84 deg
     - >= 45
     - met
   * - stability_shaper
     - ss_3v0_hot_bcs
     - 77.88 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ss_3v0_hot_bcs
     - 62.84 deg
     - >= 45
     - met
   * - inl_leakage
     - ss_3v0_hot_bcs ileak=1p
     - 0.006846 %
     - <= 0.5
     - met
   * - inl_leakage
     - ss_3v0_hot_bcs ileak=100p
     - 0.1065 %
     - <= 0.5
     - met
   * - wakeup_leakage
     - ss_3v0_hot_bcs ileak=10p
     - 39.52 us
     - <= 50
     - met
   * - wakeup_after_ready
     - ss_3v0_hot_bcs
     - 1.502 mV
     - <= 5
     - met
   * - servo_overshoot
     - ss_3v0_hot_bcs
     - 0.1498 %
     - <= 25
     - met
   * - wakeup_after_ready_leakage
     - ss_3v0_hot_bcs ileak=10p
     - 1.39 mV
     - <= 5
     - met
   * - margins.bias_dist_margin_mv
     - ss_3v0_hot_bcs (schematic)
     - 168.1 mV
     - >= 100
     - met
   * - margins.csa_core_margin_mv
     - ss_3v0_hot_bcs (schematic)
     - 150.7 mV
     - >= 100
     - met
   * - margins.replica_offset_mv
     - ss_3v0_hot_bcs (schematic)
     - -2.415 mV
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
     - 42.2 mV/fC
     - >= 45, <= 55
     - missed
   * - tpeak_typ
     - ff_3v6_cold_wcs
     - 1.425 us
     - >= 0.9, <= 1.1
     - missed
   * - gain
     - ff_3v6_cold_wcs
     - 42.2 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ff_3v6_cold_wcs
     - 1.425 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ff_3v6_cold_wcs
     - 29.06 e-
     - <= 60
     - met
   * - inl
     - ff_3v6_cold_wcs
     - 0.0626 %
     - <= 0.5
     - met
   * - decay
     - ff_3v6_cold_wcs
     - 104.1 us
     - >= 30, <= 300
     - met
   * - wakeup
     - ff_3v6_cold_wcs
     - 39.52 us
     - <= 50
     - met
   * - power
     - ff_3v6_cold_wcs
     - 1.739 mW
     - <= 2
     - met
   * - enc_stretch
     - ff_3v6_cold_wcs
     - 29.06 e-
     - <= 35
     - met (stretch)
   * - inl_stretch
     - ff_3v6_cold_wcs
     - 0.0626 %
     - <= 0.1
     - met (stretch)
   * - stability_csa
     - ff_3v6_cold_wcs
     - 68.98 deg
     - >= 45
     - met
   * - stability_shaper
     - ff_3v6_cold_wcs
     - 86.7 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ff_3v6_cold_wcs
     - 68.98 deg
     - >= 45
     - met
   * - inl_leakage
     - ff_3v6_cold_wcs ileak=1p
     - 0.03053 %
     - <= 0.5
     - met
   * - inl_leakage
     - ff_3v6_cold_wcs ileak=100p
     - 0.3137 %
     - <= 0.5
     - met
   * - wakeup_leakage
     - ff_3v6_cold_wcs ileak=10p
     - 44.76 us
     - <= 50
     - met
   * - wakeup_after_ready
     - ff_3v6_cold_wcs
     - 1.265 mV
     - <= 5
     - met
   * - servo_overshoot
     - ff_3v6_cold_wcs
     - 0.01861 %
     - <= 25
     - met
   * - wakeup_after_ready_leakage
     - ff_3v6_cold_wcs ileak=10p
     - 5.823 mV
     - <= 5
     - missed
   * - margins.bias_dist_margin_mv
     - ff_3v6_cold_wcs (schematic)
     - 159.6 mV
     - >= 100
     - met
   * - margins.csa_core_margin_mv
     - ff_3v6_cold_wcs (schematic)
     - 109.5 mV
     - >= 100
     - met
   * - margins.replica_offset_mv
     - ff_3v6_cold_wcs (schematic)
     - 2.241 mV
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
     - 50.47 mV/fC
     - >= 45, <= 55
     - met
   * - tpeak_typ
     - ss_3v0_cold_rwcs_cbcs
     - 1.179 us
     - >= 0.9, <= 1.1
     - missed
   * - gain
     - ss_3v0_cold_rwcs_cbcs
     - 50.47 mV/fC
     - >= 40, <= 60
     - met
   * - tpeak
     - ss_3v0_cold_rwcs_cbcs
     - 1.179 us
     - >= 0.55, <= 1.7
     - met
   * - enc
     - ss_3v0_cold_rwcs_cbcs
     - 26.55 e-
     - <= 60
     - met
   * - inl
     - ss_3v0_cold_rwcs_cbcs
     - 0.07077 %
     - <= 0.5
     - met
   * - power
     - ss_3v0_cold_rwcs_cbcs
     - 1.431 mW
     - <= 2
     - met
   * - enc_stretch
     - ss_3v0_cold_rwcs_cbcs
     - 26.55 e-
     - <= 35
     - met (stretch)
   * - inl_stretch
     - ss_3v0_cold_rwcs_cbcs
     - 0.07077 %
     - <= 0.1
     - met (stretch)
   * - stability_csa
     - ss_3v0_cold_rwcs_cbcs
     - 57.58 deg
     - >= 45
     - met
   * - stability_shaper
     - ss_3v0_cold_rwcs_cbcs
     - 84.52 deg
     - >= 45
     - met
   * - stability_csa_reset
     - ss_3v0_cold_rwcs_cbcs
     - 57.58 deg
     - >= 45
     - met
   * - inl_leakage
     - ss_3v0_cold_rwcs_cbcs ileak=1p
     - 0.0287 %
     - <= 0.5
     - met
   * - inl_leakage
     - ss_3v0_cold_rwcs_cbcs ileak=100p
     - 0.3909 %
     - <= 0.5
     - met
   * - servo_overshoot
     - ss_3v0_cold_rwcs_cbcs
     - 0.0414 %
     - <= 25
     - met
   * - margins.bias_dist_margin_mv
     - ss_3v0_cold_rwcs_cbcs (schematic)
     - 173.5 mV
     - >= 100
     - met
   * - margins.csa_core_margin_mv
     - ss_3v0_cold_rwcs_cbcs (schematic)
     - 92.06 mV
     - >= 100
     - missed
   * - margins.replica_offset_mv
     - ss_3v0_cold_rwcs_cbcs (schematic)
     - -0.9146 mV
     - 
     - printed

Misses
------

- ff_3v0_hot_bcs tpeak_typ ff_3v0_hot_bcs 0.6779
- ss_3v6_cold_wcs gain_typ ss_3v6_cold_wcs 42.18
- ss_3v6_cold_wcs tpeak_typ ss_3v6_cold_wcs 1.432
- ss_3v0_cold_bcs tpeak_typ ss_3v0_cold_bcs 0.7672
- ss_3v0_cold_bcs margins.csa_core_margin_mv ss_3v0_cold_bcs (schematic) 92.07
- ff_3v6_hot_wcs gain_typ ff_3v6_hot_wcs 42.05
- ff_3v6_hot_wcs tpeak_typ ff_3v6_hot_wcs 1.233
- ss_3v0_hot_bcs tpeak_typ ss_3v0_hot_bcs 0.6836
- ff_3v6_cold_wcs gain_typ ff_3v6_cold_wcs 42.2
- ff_3v6_cold_wcs tpeak_typ ff_3v6_cold_wcs 1.425
- ff_3v6_cold_wcs wakeup_after_ready_leakage ff_3v6_cold_wcs ileak=10p 5.823
- ss_3v0_cold_rwcs_cbcs tpeak_typ ss_3v0_cold_rwcs_cbcs 1.179
- ss_3v0_cold_rwcs_cbcs margins.csa_core_margin_mv ss_3v0_cold_rwcs_cbcs (schematic) 92.06
