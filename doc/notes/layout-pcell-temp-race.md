# Two layout builds at once break the PCell library

The planted faults switch_gates_swapped and array_unit_group3_as_group4 both rebuild the core layout (`build = "make layout"`), and signoff builds the patched copies side by side. In the first whole-configuration run with both faults the build of switch_gates_swapped stopped while importing the kit's PCell library, with `FileNotFoundError: /tmp/via_stack_code_pre.py`, and signoff counted the fault as an error. The library writes a preprocessed copy of each PCell module under a fixed name in the temporary folder, imports it and deletes it, so the second build deleted the file that the first was about to import.

The Makefile now runs layout/core.py with TMPDIR set to build/layout/tmp. Each copy that signoff patches has its own build folder, so the two builds no longer share the file. The GDS itself does not change.
