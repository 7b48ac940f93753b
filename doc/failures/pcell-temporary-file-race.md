# Two fault builds racing on the kit's temporary file

**Seen.** In the `.ci/run` of b03a6e8 the planted fault shift_d3_mim_missing ended in an error, not a catch: its `make extracted` stopped in KLayout with `FileNotFoundError: '/tmp/bondpad_code_pre.py'` from the kit's `sg13g2_pycell_lib/__init__.py` (line 244). The same commit's two earlier clean-clone runs had built every fault.

**Cause.** When the kit's PCell library loads, it writes each PCell module, preprocessed, to a fixed name in the temporary folder (`tempfile.gettempdir()`), imports it and deletes it. Sign-off builds the planted faults in copies of the project at the same time, so two KLayout processes wrote, read and deleted the same `/tmp/*_code_pre.py`, and one found its file gone. Whether it happens depends on how the two builds fall in time.

**Fix.** The Makefile runs KLayout with `TMPDIR` set to the copy's own `build/tmp`, so every copy of the project preprocesses the kit's modules in a folder of its own (strace shows `build/tmp/via_stack_code_pre.py` written, read and removed there).
