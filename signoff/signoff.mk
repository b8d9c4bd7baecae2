# Cell build and sign-off steps (placeholder; filled in by the layout work).
