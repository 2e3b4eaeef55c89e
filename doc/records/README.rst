Model records
=============

The CSV files in this folder are generated and committed with their generator, benches/model_records.py. Each holds a header line and numbers. Every gain in them comes from the model, whose parameters come from the model bench's block simulations: the core extracted from its layout, the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - file
     - target
     - runs
     - columns
   * - model_compression.csv
     - ``make model-compression``
     - ``signoff sim model/hamix_records.toml model_blocks --corner tt``, then the model in Icarus at each input level
     - input level at the gates (mV peak differential), the model's conversion gain (dB)
   * - model_compression_point.csv
     - ``make model-compression``
     - the same runs
     - the model's input 1 dB compression point (mV), its gain at 0.1 mV (dB)
   * - model_temperature.csv
     - ``make model-temperature``
     - ``signoff sim model/hamix_records.toml model_blocks --corner tt --at temp=-40,...,85``, one run with its own block simulations at each temperature
     - temperature (C), the model's conversion gain at 1 mV (dB), and the parameters that set it

A temperature whose run left no figures keeps a row of nan, and the target fails.
