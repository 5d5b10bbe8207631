# kirnoise

kirnoise is a Tcl library of analog layout primitives that Magic runs to draw the same devices on SKY130 and, later, on IHP SG13G2: an interdigitated mirror, an ABBA pair with dummies, a unit-capacitor array with a dummy ring, a transmission gate and a guard ring. The blocks of the project are built from these primitives. The first block is a parasitic-insensitive switched-capacitor integrator with its own two-stage Miller OTA, at 1.8 V on SKY130 and 1.2 V on SG13G2.

What is built today is the SKY130 OTA, kirnoise_ota, with its class-AB sink, and the SKY130 integrator, kirnoise_integrator, each from its xschem schematic to a Magic layout drawn by the primitives. The OTA has its AC, offset, load and operating-point benches, and the integrator its supply, THD, dynamic-range and settling benches, which signoff runs on the extracted layouts. The SG13G2 port, the primitive sweep and the noise study are still open. signoff/pending lists every item that is not built or not met.

## Set-up on a fresh machine

PDK_ROOT must name the folder that holds the open_pdks build of SKY130 as sky130A, with its libs.tech folders for Magic, netgen, KLayout, xschem and the combined ngspice models, and libs.ref for the device models. The Makefile stops when PDK_ROOT is unset. The machine also needs Magic, netgen, KLayout, ngspice, xschem and Python 3.11 or newer on the path, and the `signoff` command. `signoff` is the project's sign-off tool and is not part of this repository. Two commands do the work.

```
make          # builds every netlist and layout from source into build/
make check    # runs the Tcl and bench tests, then signoff run on each configuration
```

Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, and the block is not signed off.

`bash .ci/run` is what CI runs. It installs the Debian and Python packages it needs, makes a temporary HOME, runs `make` and `make check`, prints signoff/pending and prints the time of every step.

## Folders

| Folder | Contents |
|---|---|
| lib/kirnoise | the Tcl package: kit table, unit devices, primitives, straps and labels, netlist reader |
| designs/ota/sky130 | schematic, symbol and layout script of kirnoise_ota |
| designs/integrator/sky130 | schematics and symbols of kirnoise_integrator and its transmission gates kirnoise_tgate_bottom and kirnoise_tgate_top, and the layout script |
| benches/sky130 | xschem benches and the ngspice decks netlisted from them |
| checks | our own checks and measurements, today the THD reduction thd.py |
| signoff | the configuration, the locked limits copied from the lock, and the pending list |
| tests | Tcl tests, cases we write, fixtures and planted-bug patches |
| doc | design notes, the bench notes and the design review table |
| build | everything generated, ignored by git |

## Working on a block

- Sizes live only in the schematic. The layout script reads them from the netlisted schematic by instance name, so a change of a width or a capacitor touches only the .sch file.
- After a change of a bench schematic, `make decks` rewrites the committed decks in benches/sky130. signoff checks that they equal the ones just built.
- `signoff sim signoff/integrator_sky130.toml ota_ac --schematic --corner ss_hot` runs one bench while designing.
- `python3 benches/sky130/plain_run.py` runs a deck outside signoff, for the operating-point bench, the crossings and mismatch samples. `make -j6 crossings` runs each row's bench on the extracted netlists at the four crossings outside the locked corners. `python3 benches/sky130/trial.py` writes a copy of a netlist with changed sizes for a sizing trial. doc/benches.md gives the commands.

## Packages

No package that the built part of the plan needs is missing here, so none has a stand-in. checks/thd.py imports NumPy, which .ci/requirements.txt installs into CI's virtual environment. The other benches and their tests use the Python standard library alone. CACE, which the plan names for the datasheets, is not installed yet, because the datasheets belong to a later issue.
