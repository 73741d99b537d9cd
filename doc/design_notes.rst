.. ------------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

===================
Ondavo design notes
===================

Each note records a failure met while designing, its cause and its fix. Figures
come from schematic runs at the typical corner unless a note says otherwise.

