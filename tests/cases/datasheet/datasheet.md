# Test datasheet

Text of the datasheet; the full table is in [results.md](results.md).
