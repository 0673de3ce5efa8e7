# Driver: C names that clashed with the register map and the model

What failed: the first build of fw/luavel.c stopped with "expected identifier before numeric
constant" in the result enum, and the first build of the driver's tests stopped with "'struct
luavel' redeclared as different kind of entity" and "expected ';' before 's'" at
`luavel_sweep s{};`.

Cause: three name clashes. The register addresses were macros named after the registers
(LUAVEL_CAL_TIMEOUT at 0x48), and the failure of the same name in the enum was replaced by that
number. The device struct was `struct luavel`, which C++ sees as a second declaration of the
model's namespace `luavel`. The result structs had the names of the calls that fill them
(`luavel_sweep`), which C keeps apart as a tag and a function, while C++ lets the function hide
the type.

Fix: the register addresses are LUAVEL_REG_*, the device is `struct luavel_dev`, and the result
structs end in `_result` (`luavel_bring_up_result`, `luavel_margin_result`,
`luavel_sweep_result`). The failure names stay those of the logic's causes.
