.. table:: Frequency error within a burst, 100 ns after enable

   =============== =================================================== ============== =====
   term            basis                                               source         MHz
   =============== =================================================== ============== =====
   corner          settle_frequency at tt vtune=1.1                    extracted core 0.038
   temperature     0.154 MHz/C at slow code 0, 27 to 85 C, x 1 C       model          0.154
   supply          supply_excursion 155 MHz/V at slow, x 0.01 V        extracted core 1.553
   amplitude       pushing 5.09 MHz at slow, x 5 %/40 %                extracted core 0.636
   mismatch        3 x 0.248 MHz sigma of 10 samples at tt, x 5 %/40 % extracted core 0.093
   worst-case sum  over 1 MHz                                                         2.474
   root-sum-square over 1 MHz                                                         1.688
   =============== =================================================== ============== =====

The largest growth_error is 6.55 MHz at tt vtune=1.1 (extracted core). It is the error while the amplitude grows, before the settling time, so it is not within the burst after 100 ns and is in neither sum.

.. table:: Conditions within a burst

   ==================== =====
   condition            value
   ==================== =====
   supply_step_v        0.01
   temperature_change_c 1
   tail_change_pct      5
   ==================== =====

Figures from build/signoff/theta_tank/spec/values.csv and doc/sweeps.csv, conditions from doc/conditions.toml.
