# Logic bench: a FRAC write lost after reset

The first cold start at FRAC 0x9000 locked with a mean division ratio of exactly 12.0 (logic bench,
`cold_start_9000`, model). The bench had written FRAC on the first reference edge after rst_n rose. The
register block still sat in reset then, because the reference-side reset synchroniser releases only on
the second edge, so the write was dropped and the loop locked at the reset word 0x8000.

The bench now runs four reference cycles after reset before its first write. Note that the register
port takes writes only from the third reference edge after rst_n rises.
