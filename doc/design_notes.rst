Design notes
============

Each design failure met while building jarrah-quad is kept here with its cause
and its fix, in the order in which it was met. Crossing runs and the attempts
on rows that are still unmet are recorded here too.

