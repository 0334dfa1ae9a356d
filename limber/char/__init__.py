"""ngspice characterisation of the library's cells on the netlists of `signoff extract`."""
