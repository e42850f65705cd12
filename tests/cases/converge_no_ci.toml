[[bench]]
name = "convert_ref1"
command = "python3 benches/convert.py --step 100p --reltol 1e-4"
