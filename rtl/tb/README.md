# Testbenches of the trim decoder

| File | What it checks | Used by |
|---|---|---|
| logic_tb.sv | the decoder RTL with the real-number model in Verilator: SEL and VREF with EN low, after EN rises and after a cut start-up, and one tap per code in rising order at −20, 27 and 85 °C | benches/logic_run.py: logic_bench |
| reset_tb.sv | the decoder in Icarus, on the RTL and on the synthesised netlist: SEL with TRIM undriven or unknown while EN is low, and every code after EN is driven | benches/logic_run.py: logic_bench, logic_reset |
