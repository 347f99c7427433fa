# meitune

A test design: a clock generator with a loop.

```
ref ──► pfd ──► vco ──► clk_out
```

This paragraph stays in the README.

## Start-up and modes

| state | what happens |
|---|---|
| off | every enable low |

## Registers

| address | register |
|---|---|
| 0 | FRAC |

## Analog top

| pin | direction | use |
|---|---|---|
| ref | in | reference |

## Folders

Not in the datasheet.
