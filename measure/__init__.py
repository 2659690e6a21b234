"""binflash measurement helpers: ngspice output, code statistics, logic benches."""
