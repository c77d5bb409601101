Floating plates, attempt 3: shielded IL in the drawn array
==========================================================

Row floating_plates, limit 0.05 LSB at every corner.

Change. The drawn array shields the IL stripe of the gate PMOS from its
plate stripe. The NMOS's stripes stand too close for a shield.

Result. Each IL still couples 0.146 fF into its own floating plate, and the
thin-oxide gate NMOS leaks the plate into its grounded IL when hot. The CI
run of commit c51bd68 gave 0.0873 LSB at ff_1p32V_85C and 0.0555 LSB at
ss_1p08V_m40C on the extracted array. The change was kept, and the row stays
unmet.
