"""multivolt-hardlib."""
