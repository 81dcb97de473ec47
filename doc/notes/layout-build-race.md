# Layout builds at once in the planted-fault stage

The clean-clone `.ci/run` of e02f9d5 passed all 29 rows of signoff/vga.toml and then failed its fault stage. The build of fault_circuit (`make layout` in a patched copy) stopped at the import of the kit's PCell library with `FileNotFoundError: /tmp/bondpad_code_pre.py`, so the fault was counted as not caught. The run of 4e2bc49, with the same files, had passed the same stage.

The cause is a race. At import the kit's library writes each preprocessed PCell module under a fixed name in the temporary folder, loads it and deletes it. fault_circuit and fault_circuit_model both draw the layout, and signoff builds them in parallel, so one build deleted the other's file.

layout/vga_core.py now points Python's temporary folder at a fresh folder of its own before it imports the library, and removes that folder at exit. Four builds started together then all finished, and the drawn core passed DRC and LVS (`signoff run signoff/vga_core.toml --only drc,lvs`). No whole `.ci/run` has been run with this fix.
