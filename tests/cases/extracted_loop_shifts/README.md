# Margins with the extracted error amplifier

`stb.csv` is signoff's values.csv of the stb bench at the five corners, the
pm row's loads and 10 mOhm, on the block's schematic with signoff's
extraction of ldo_ea (parasitics "rc") in place of its schematic, run outside
CI on the tree of commit 4737378:

    make extracted-ea
    signoff sim signoff/ldo.toml stb --schematic -D schematic=build/extracted_ea/ldo.spice \
        --at esr=0.01 -j 4 --out build/extracted_ea/stb

`sizing.toml` is the committed sizing of that tree, the sizing with the
threshold shifts, and `parasitics.toml` the parasitic table that
`python -m nitsize parasitics` wrote from the same extraction. tests/test_models_drawn.py holds the loop model after extraction
to these margins.
