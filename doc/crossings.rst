Corner crossings
================

The three sign-off corners move process, supply, temperature and the passives together: slow is ss at 1.08 V
and 0 C with rhigh and cap_cmim at wcs, fast is ff at 1.32 V and 70 C with both at bcs. The specification's
ranges also allow the crossings in between. We run each block's shortest testbench once at four of them,
outside CI:

.. list-table:: Crossings
   :header-rows: 1

   * - name
     - MOS
     - supply
     - temperature
     - rhigh, cap_cmim
   * - ``slow_cold_high``
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ``fast_hot_low``
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ``slow_passives_bcs``
     - ss
     - 1.2 V
     - 27 C
     - bcs
   * - ``fast_passives_wcs``
     - ff
     - 1.2 V
     - 27 C
     - wcs

The first two swap the supply against process and temperature and keep the passives with their transistors.
The last two put the passives against the transistors at typical supply and temperature. The crossings and
the rows are in ``benches/crossings.toml``, which lives outside ``signoff/`` so that CI does not run it. Its
limits are the specification's, copied, and it includes nothing locked. ``make crossings`` runs it with
``signoff run benches/crossings.toml -j 2`` and leaves the runs in ``build/signoff/crossings``. The offset and
the ADC rows take the nominal sample only, and the ``channel`` testbench is not run.

Results
-------

All figures are from ``signoff run benches/crossings.toml -j 2``, the command of ``make crossings``, on the
schematics with estimated wire loads and nominal devices. The run took 639 s on two cores. ``dac_loop``
joined the configuration after that run, and its figures come from
``signoff sim benches/crossings.toml dac_loop -j 2`` on the schematics, about 20 s of processor time a
crossing.

.. list-table:: Crossings, schematic, nominal devices (``build/signoff/crossings``)
   :header-rows: 1

   * - testbench
     - figure
     - limit
     - ``slow_cold_high``
     - ``fast_hot_low``
     - ``slow_passives_bcs``
     - ``fast_passives_wcs``
     - met
   * - ``tia_gain``
     - transimpedance (MOhm)
     - 5.5 to 9.5
     - 8.02 (trim 0)
     - 7.58 (trim 6)
     - 7.79 (trim 5)
     - 7.51 (trim 0)
     - yes
   * - ``tia_gain``
     - code difference at trim 0
     -
     - 169
     - 85
     - 96
     - 156
     -
   * - ``tia_noise``
     - input noise, 10 Hz to 2 kHz (pArms)
     - at most 4
     - 2.96
     - 3.39
     - 3.19
     - 3.16
     - yes
   * - ``tia_noise``
     - noise at code 30 (pArms)
     - aim 5
     - 6.76
     - 6.44
     - 6.72
     - 6.75
     - no, as at the corners
   * - ``tia_loop``
     - phase margin, worst case (deg)
     - at least 55
     - 102.8
     - 60.9
     - 69.3
     - 95.8
     - yes
   * - ``tia_offset``
     - offset with chopping (uV)
     - within +-200
     - -2.3
     - -111.2
     - 2.3
     - 11.5
     - yes
   * - ``dac_loop``
     - reference loop phase margin, worse code (deg)
     - at least 55
     - 61.0
     - 80.7
     - 70.7
     - 65.8
     - yes
   * - ``dac_loop``
     - code-32 current (nA)
     -
     - 16.43
     - 16.30
     - 16.31
     - 16.22
     -
   * - ``adc_dc``
     - code error (LSB)
     - within +-2
     - 2.20 (129, 528, 899)
     - 0.21 (130, 527, 898)
     - 2.20 (129, 528, 899)
     - 0.21 (130, 527, 898)
     - no at both ss crossings with ``xtrtol=3``; 0.20 with 1 (below)

Every row is met at every crossing except the ADC's at the two ss crossings, which was a time-step error of
the testbench, now mended (below). The worst TIA phase margin is again trim 0 with the cap DAC tracking, and
``fast_hot_low`` reads the same 60.9 degrees as the fast corner, so the supply does not move it. At
``fast_passives_wcs`` the rule keeps trim 0, whose Rf is 7.51 Mohm, right at the 7.5 Mohm target. At
``slow_passives_bcs`` it needs trim 5 of 7. The DAC reference loop is worst at ``slow_cold_high``
(61.0 degrees), as at the slow corner, and its code-32 current there is 2.7% above 16 nA.

Notes
-----

ADC at the ss crossings
~~~~~~~~~~~~~~~~~~~~~~~

Both ss crossings read 129, 528 and 899, one code away from the 130, 527 and 898 of the ff crossings and of
the typical corner, and the difference of the first two is 2.2 LSB over ideal. The circuit is not the cause.
A scratch copy of ``adc_dc`` that differs only in ``xtrtol=1`` (the testbench then set 3) reads 130, 527 and 898
with 0.20 LSB at both ss crossings. This is the latch flip within one time step after a CLK_SAR edge that the SAR
ADC notes describe at ``xtrtol=7``, here at ``xtrtol=3`` with ss devices. ``xtrtol=1`` took 194 to 218 s of wall
time against 143 to 155 s with 3, on a shared machine.

The testbench now keeps ``xtrtol=1``, and the case is a row of the project's configuration,
``adc_linearity_cold_high`` (the slow corner at 1.32 V, nominal devices). It reads 130, 527 and 898, 0.20 LSB, in
198 s of processor time (``signoff sim signoff/orgel_pore.toml adc_dc --corner slow --at vdd=1.32 --samples 0``,
schematic). The table above keeps the figures of the run with ``xtrtol=3``.

Offset at ``fast_hot_low``
~~~~~~~~~~~~~~~~~~~~~~~~~~

The nominal offset at ``fast_hot_low`` is -111 uV against -20 uV at the fast corner. The front-end notes show
two steady states 116 uV apart in nominal runs at fast, so this figure cannot yet be told from the
transient's own error. It is within the limit either way.
