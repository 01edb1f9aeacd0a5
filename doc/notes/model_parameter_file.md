# Parameter file of the behavioural model

The model bench compiles `haspr_model` with its parameters from a generated file, included in the
parameter list of the instance.

## Failure

Icarus 13 refuses the include when it shares a line with other text. Both
``haspr_model #(`include "haspr_params.svh") dut`` and the same with the closing parenthesis on
the next line stop the preprocessor with "macro expansion cannot be directive keywords". Text after
the file name on the include line gives "malformed `include directive".

## Fix

The include stands on a line of its own, between `#(` and `) dut`:

```systemverilog
haspr_model #(
  `include "haspr_params.svh"
) dut (...);
```

The tests in `tests/test_model.py` compile this form. A missing file, a file that is not a list
of `.NAME(value)` pairs, a truncated one, a misspelt parameter name and a decimal comma each stop
the compile. A negative delay, capacitance or offset compiles but stops the run at time zero.

## Open

An empty file, or one that leaves out some parameters, still compiles, and the model then runs on
its placeholder values. The bench that writes the file must check that it names every parameter.

## Defaults

The defaults in `model/haspr_model.sv` are used wherever no parameter file is given, for example
by the sequencer's bench. Until commit ade1ee2 they were labelled as the typical model bench but
came from an early run that was not kept (a cell current of 11.31 uA from the DC cell run, where
the transient cell run gave 61.2 uA). They are now written by `python3 -m haspr.model_defaults`
from a named run's parameter file, and the comment above them names the corner and commit. The
present values are from `signoff sim signoff/haspr.toml model --corner tt_1p20V_25C` at commit
ade1ee2 (model bench on the extracted column), the first run with the block runs behind the
header.
