.. table:: Frequency error within a burst, 100 ns after enable

   =============== =================================================== ============== =====
   term            basis                                               source         MHz
   =============== =================================================== ============== =====
   corner          settle_frequency at fast vtune=0.1                  extracted core 0.036
   temperature     0.0808 MHz/C at slow code 0, 27 to 85 C, x 1 C      model          0.081
   supply          supply_excursion 160 MHz/V at slow, x 0.01 V        extracted core 1.601
   amplitude       pushing 5.22 MHz at slow, x 5 %/40 %                extracted core 0.652
   mismatch        3 x 0.204 MHz sigma of 10 samples at tt, x 5 %/40 % extracted core 0.077
   worst-case sum  over 1 MHz                                                         2.447
   root-sum-square over 1 MHz                                                         1.733
   =============== =================================================== ============== =====

The largest growth_error is 6.54 MHz at tt vtune=1.1 (extracted core). It is the error while the amplitude grows, before the settling time, so it is not within the burst after 100 ns and is in neither sum.

.. table:: Conditions within a burst

   ==================== =====
   condition            value
   ==================== =====
   supply_step_v        0.01
   temperature_change_c 1
   tail_change_pct      5
   ==================== =====

Figures from build/signoff/theta_tank/spec/values.csv and doc/sweeps.csv, conditions from doc/conditions.toml.
