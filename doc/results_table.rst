.. Written by doc/results.py from the clean-clone two-core CI run of commit 9465c3f; do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Source
     - tt_1v80_27c
     - ss_1v40_0c
     - ff_1v95_70c
     - sf_1v95_0c
     - fs_1v40_70c
     - tt_1v40_0c
     - Margin
   * - function_typical
     - at most 0
     - schematic
     - 0
     - 
     - 
     - 
     - 
     - 
     - 0
   * - function_corners
     - at most 0
     - schematic
     - 0
     - 0
     - 0
     - 0
     - 0
     - 
     - 0
   * - flipped_bits
     - at most 8 %
     - schematic
     - 0
     - 0.5
     - 0.5
     - 0.5
     - 0
     - 
     - 7.5
   * - flipped_bits_stretch
     - at most 4 %
     - schematic
     - 0
     - 0.5
     - 0.5
     - 0.5
     - 0
     - 
     - 3.5
   * - fraction_of_ones
     - 40 to 60 %
     - schematic
     - 49.5
     - 50
     - 49
     - 49.5
     - 49.5
     - 
     - 9
   * - unstable_bits
     - at most 6 %
     - model
     - 0
     - 
     - 
     - 
     - 
     - 
     - 6
   * - model_agreement
     - at least 97 %
     - model
     - 100
     - 
     - 
     - 
     - 
     - 
     - 3
   * - read_cycle
     - at most 20 ns
     - schematic
     - 4.915 to 4.927
     - 13.18 to 13.26
     - 3.602 to 3.617
     - 4.623 to 4.641
     - 7.897 to 7.918
     - 
     - 6.74
   * - wake_up
     - at most 10 ms
     - schematic
     - 1.998 to 4.998
     - 19 to 20
     - 0.998
     - 2.998 to 7.998
     - 0.998 to 1.998
     - 
     - -10
   * - read_current
     - at most 60 uA
     - schematic
     - 67.92 to 69.78
     - 
     - 
     - 
     - 
     - 
     - -9.78
   * - power_down_current
     - at most 20 nA
     - schematic
     - 0.004817
     - 0.0005678
     - 0.3005
     - 0.003942
     - 0.2743
     - 
     - 19.7
   * - controller_bench
     - at most 0
     - Icarus and Verilator
     - 0
     - 
     - 
     - 
     - 
     - 
     - 0
   * - controller_reset
     - at most 0
     - Icarus
     - 0
     - 
     - 
     - 
     - 
     - 
     - 0
   * - controller_route
     - at most 0
     - routed controller
     - 0
     - 
     - 
     - 
     - 
     - 
     - 0
   * - controller_setup_slow
     - at least 0 ns
     - routed controller
     - 3.626
     - 
     - 
     - 
     - 
     - 
     - 3.63
   * - controller_hold_slow
     - at least 0 ns
     - routed controller
     - 1.105
     - 
     - 
     - 
     - 
     - 
     - 1.1
   * - controller_setup_fast
     - at least 0 ns
     - routed controller
     - 5.061
     - 
     - 
     - 
     - 
     - 
     - 5.06
   * - controller_hold_fast
     - at least 0 ns
     - routed controller
     - 0.162
     - 
     - 
     - 
     - 
     - 
     - 0.162
   * - read_every_row
     - at most 0
     - schematic
     - 
     - 0
     - 
     - 
     - 
     - 0
     - 0
   * - wake_up_cold
     - at most 10 ms
     - schematic
     - 
     - 0.998 to 20
     - 
     - 
     - 
     - 0.998 to 20
     - -10
   * - tile_flipped_bits
     - at most 8 %
     - extracted tile
     - 0
     - 0
     - 0.9615
     - 0.4808
     - 0
     - 
     - 7.04
   * - tile_flipped_bits_stretch
     - at most 4 %
     - extracted tile
     - 0
     - 0
     - 0.9615
     - 0.4808
     - 0
     - 
     - 3.04
   * - tile_fraction_of_ones
     - 40 to 60 %
     - extracted tile
     - 47.12
     - 47.12
     - 48.08
     - 47.12
     - 47.12
     - 
     - 7.12
   * - tile_read_cycle
     - at most 20 ns
     - extracted tile
     - 5.341 to 5.417
     - 14.46 to 14.71
     - 4.001 to 4.013
     - 5.051 to 5.094
     - 8.638 to 8.871
     - 
     - 5.29
   * - tile_first_node_coupling
     - at most 10 aF
     - extracted tile
     - 1.33
     - 1.33
     - 1.33
     - 1.33
     - 1.33
     - 
     - 8.67
