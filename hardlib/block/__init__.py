"""Block flow checks."""
