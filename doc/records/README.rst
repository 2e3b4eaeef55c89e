Model records
=============

The CSV files in this folder are generated and committed with their generator, benches/model_records.py. Each holds a header line and numbers. Every model gain in them comes from the model, whose parameters come from the model bench's block simulations: the core extracted from its layout, the other blocks from their schematics. The transistor columns come from the gain bench on the same netlists.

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
   * - model_intermodulation.csv
     - ``make model-intermodulation``
     - ``signoff sim model/hamix_records.toml model_blocks --corner tt``, then the model in Icarus with two tones 1 MHz apart (IF 2 and 3 MHz) at each level
     - level per tone at the gates (mV peak differential), the fitted gate level per tone, the IF tone and the mean third-order product at 1 and 4 MHz (mV), the product against the tone (dBc), and the input intercept (mV)
   * - model_intermodulation_point.csv
     - ``make model-intermodulation``
     - the gain bench at tt with two tones of 48 mV at the source (``--at rf_amplitude=0.048 --at second_amplitude=0.048``), and the model at the gate level that it found
     - source (transistors or model) and the same figures
   * - model_temperature.csv
     - ``make model-temperature``
     - ``signoff sim signoff/hamix.toml model --corner tt --at temp=-40,...,85``, the model bench with its own block simulations and its own gain transient at each of nine temperatures
     - temperature (C), the model's conversion gain at 1 mV (dB), the transistors' gain from the same run and the magnitude of the difference (dB), and the parameters that set the model's gain

A temperature whose run left no figures keeps a row of nan, and the target fails.
