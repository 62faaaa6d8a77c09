* far end {{edge}}
{{alters}}
tran {{step}} {{stop}}
{{measures}}
