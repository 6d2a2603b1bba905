Planted faults are patches against the project, applied by sign-off to a copy. Each
patch starts with a line saying it is a deliberate test bug. None is listed yet: the
mis-sized trim LSB comes with the trim DAC and the halved r with the PTAT branch.
