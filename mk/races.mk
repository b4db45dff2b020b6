# races rules, included by the top-level Makefile; paths are relative to the project root.
