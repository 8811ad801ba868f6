# Testbench of the model

| File | What it checks | Used by |
|---|---|---|
| model_tb.sv | the model compiled with one corner's parameters: its enable, start-up, supply floor and code order, then VREF against temperature at midscale | benches/model_run.py: model_agreement; `make model-records` |
