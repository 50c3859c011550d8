"""CharLib side by side (architecture section 8, "CharLib on the same cells"): its configuration, the
adapter that runs it, and the comparison of its Liberty with ours. CharLib runs in its own virtual
environment (.venv-charlib, `make charlib`); only `launch` is imported there."""
