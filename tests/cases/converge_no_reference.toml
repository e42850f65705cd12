[[bench]]
name = "convert"
command = "python3 benches/convert.py"
