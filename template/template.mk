# Row template: kit values read at build time (placeholder; filled in by the template work).
