# tests/cases — inputs the project writes itself

- `spec_*.toml`: malformed specification tables; each must be refused with a one-line error naming the
  problem (tests/test_spec.py).
