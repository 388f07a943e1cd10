# Icarus crashes in the model

## Seen

While the real-number model was written, Icarus 13 refused or crashed on several SystemVerilog forms:

| Form | Result |
|---|---|
| unpacked struct of two reals | "sorry: Unpacked structs not supported" |
| class with real members, returned from a function | vvp segmentation fault |
| array literal assigned to a queue or a fixed array ('{1, 3, 5}) | vvp segmentation fault before the first statement |
| string or queue declared inside an automatic task or an initial block | vvp segmentation fault |
| string'(byte) cast, string getc() | fault or "not a string method" |
| associative array with exists() | "has no method exists" |

## Fix

The complex type is a packed struct holding the bits of two reals ($realtobits and $bitstoreal), in model/complex_math.sv. Lists are built with push_back, strings and queues are module-level variables, characters are taken with substr(), and names and values are kept in parallel queues. The time-domain loops use plain reals, because each call through the packed type costs about 11 µs in vvp against about 1 µs for the same arithmetic inline.
