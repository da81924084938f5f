# Two planted faults built at once: the kit's PCell library in /tmp

Failure: in the `.ci/run` of commit 9a59ade the fault det_n_one_diode was not
judged: its build (`make layout` in signoff's copy of the project) stopped in
the kit's PCell library with "FileNotFoundError: /tmp/bondpad_code_pre.py".
That run was the first with two faults whose build is `make layout` (the
det_p Co-unit fault had been added).

Cause: the library preprocesses some of its PCell modules into
tempfile.gettempdir() under fixed names, reads them back and deletes them.
Two KLayout runs at once (signoff builds the fault copies side by side) share
/tmp: one deleted the file the other was about to read. The tool notes say to
run IHP's PCells one at a time; one build of the project does.

Fix: the Makefile's layout rule runs KLayout with TMPDIR set to a folder of
its own (mktemp -d), removed afterwards, so builds in separate copies no
longer share those files.
