# Parameter file reader in Icarus

The first Icarus run of the model stopped on line 4 of a valid parameter file (`divide_ratio 32`) with "does not parse". Two Icarus 13 behaviours were behind it. The string literal `"\t"` compared equal to the letter `t`, so the word count split `divide_ratio` in two. Variables declared with an initial value inside an automatic function kept the value from the previous call, so the count also started from the wrong number.

The reader now compares characters against their codes (9, 10, 13, 32), assigns every local variable in a statement, and reads the value as text that must hold only digits, signs, a point and an exponent before it is converted. A garbled value still stops the model with `$fatal`, which tests/test_model.py checks.

Icarus also cannot pass a parameter of the parent on to a string parameter of a child (`Unable to bind variable`), so the model's testbenches take the file name as the macro `MODEL_PARAMS`.
